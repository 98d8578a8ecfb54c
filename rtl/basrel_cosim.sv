// ==============================================================================
// basrel_cosim.sv  Vector wrapper of the controller for d_cosim
// ==============================================================================
`timescale 1ps/1ps

// ngspice's Icarus shim keeps each port in one 32-bit word, so the 40 inputs
// are split over two vectors, control first, and the 33 outputs over two,
// clocked first. Both simulators then see the same port order, because
// Verilator also lists its narrower vector first.
module basrel_cosim (
    input  logic [9:0]  in_ctrl,
    input  logic [29:0] in_cmp,
    output logic [15:0] out_clocked,
    output logic [16:0] out_select
);

  basrel_ctrl ctrl (
    .clk       (in_ctrl[9]),
    .rst_n     (in_ctrl[8]),
    .cal       (in_ctrl[7]),
    .cal_code  (in_ctrl[6:3]),
    .cal_level (in_ctrl[2:0]),
    .cmp_p     (in_cmp[29:15]),
    .cmp_n     (in_cmp[14:0]),
    .ph1       (out_clocked[15]),
    .ph1s      (out_clocked[14]),
    .ph1e      (out_clocked[13]),
    .ph1h      (out_clocked[12]),
    .ph2       (out_clocked[11]),
    .strobe    (out_clocked[10]),
    .cal_p     (out_clocked[9:7]),
    .cal_n     (out_clocked[6:4]),
    .code      (out_clocked[3:0]),
    .sel       (out_select[16:1]),
    .boost     (out_select[0])
  );

endmodule
