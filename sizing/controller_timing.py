#!/usr/bin/env python3
# ==============================================================================
# controller_timing.py  Select path delays of the controller for the benches
# ==============================================================================
"""Print the delays that benches/controller.inc gives SEL and BOOST.

The controller is mapped by Yosys and ABC to the kit's sg13g2 cells (slow
library) and timed by OpenSTA in the slow, typical and fast libraries, with
20 fF on every output. The cosimulation gives every output 250 ps, which
stands for a register's clock-to-output and one gate, so the benches add the
rest: rise from a comparator rail to SEL and BOOST, fall from the clock pin of
the PH2 register to SEL and BOOST. The slow library is at 125 C; an ngspice
run of the same gates at ss, 1.08 V and -10 C was 3% slower, within what this
estimate resolves. The flow replaces these figures once it times the
controller.
"""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
CORNERS = {"ss_cold": "slow_1p08V_125C", "tt": "typ_1p20V_25C", "ff_hot": "fast_1p32V_m40C"}
COSIM_S = 250e-12
LOAD_PF = 0.020


def library(name):
    return os.path.join(LIBS, f"sg13g2_stdcell_{name}.lib")


def synthesize(work):
    netlist = os.path.join(work, "ctrl.v")
    slow = library(CORNERS["ss_cold"])
    script = f"""read_slang {ROOT}/rtl/basrel_ctrl.sv --top basrel_ctrl
hierarchy -top basrel_ctrl
synth -top basrel_ctrl -flatten
dfflibmap -liberty {slow}
abc -liberty {slow}
opt_clean
autoname
write_verilog -noattr {netlist}
"""
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                            env=dict(os.environ, TMPDIR="/tmp"))
    if result.returncode != 0 or not os.path.exists(netlist):
        sys.exit(f"controller_timing: yosys failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return netlist


def arrival(netlist, corner, source, sinks, edge):
    """Worst arrival in ns from source to the sinks, for the rising or falling output."""
    flag = "-rise_to" if edge == "rise" else "-fall_to"
    script = f"""read_liberty {library(CORNERS[corner])}
read_verilog {netlist}
link_design basrel_ctrl
create_clock -name clk -period 3.125 [get_ports clk]
set_load {LOAD_PF} [all_outputs]
set_input_transition 0.06 [all_inputs]
set_input_delay 0 -clock clk [get_ports {{cmp_p* cmp_n*}}]
set_max_delay 10 {source} -to [get_ports {{{sinks}}}]
report_checks {source} {flag} [get_ports {{{sinks}}}] -path_delay max -digits 4
"""
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as handle:
        handle.write(script)
        path = handle.name
    try:
        result = subprocess.run(["sta", "-no_init", "-exit", path], capture_output=True, text=True)
    finally:
        os.unlink(path)
    found = re.findall(r"^\s*([0-9.]+)\s+data arrival time", result.stdout, re.M)
    if result.returncode != 0 or not found:
        sys.exit(f"controller_timing: no path from {source} to {sinks} at {corner}\n{result.stdout[-2000:]}")
    return float(found[0])


def main():
    with tempfile.TemporaryDirectory() as work:
        netlist = synthesize(work)
        print("corner    SEL rise  BOOST rise  SEL fall  BOOST fall   (ns beyond the 250 ps of the cosimulation)")
        for corner in CORNERS:
            rails = "-from [get_ports {cmp_p* cmp_n*}]"
            # autoname calls the PH2 register after its output
            clock = "-from [get_pins ph2_*/CLK]"
            figures = [arrival(netlist, corner, rails, "sel*", "rise"), arrival(netlist, corner, rails, "boost", "rise"),
                       arrival(netlist, corner, clock, "sel*", "fall"), arrival(netlist, corner, clock, "boost", "fall")]
            print(f"{corner:8s}" + "".join(f"  {value - COSIM_S * 1e9:8.2f}" for value in figures))


if __name__ == "__main__":
    main()
