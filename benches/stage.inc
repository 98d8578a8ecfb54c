* ==============================================================================
* stage.inc  Supplies, references, clock and loads around the stage
* ==============================================================================
.param tclk   = {1/(16*fs_msps*1e6)}
.param tstart = {tramp + 2.25*tclk}
.param tconv  = {16*tclk}
.param tzero  = {tramp + 2.5*tclk}

* supply, ramped from supply_start x VDD over tramp, and references
vdd    vdd       0     pwl(0 {supply_start*vdd} {tramp+1p} {vdd})
vrefp  refp_src  0     {vrefp}
vrefn  refn_src  0     {vrefn}
rrefp  refp_src  vrefp 20
rrefn  refn_src  vrefn 20
ibias  vdd       ibias 20u

* clock at 16 fs, rising at (k + 1/2) tclk
* A digital source, because the pin is a logic input of the controller: an
* analog clock squared by a bridge reaches it only at the next analog timepoint,
* which moved PH1E's fall by up to 231 ps from one conversion to the next. The
* 30 ps stand for the first gate behind the pin.
vclkc  clk_cntl  0     0
aclk   clk_cntl  clk   clock_source
.model clock_source d_osc cntl_array=[-1 1] freq_array=[{1/tclk} {1/tclk}] duty_cycle=0.5
+ init_phase=0 rise_delay=30p fall_delay=30p

* reset released a quarter tick before the first rising edge
vrst   rst_src   0     pwl(0 0 {tstart} 0 {tstart+40p} {vdd})
rrst   rst_src   rst_n 50

* back-end sampling capacitors
xloadp outp      0     cap_cmim w=16.3u l=16.3u
xloadn outn      0     cap_cmim w=16.3u l=16.3u

* stage
xdut   inp inn vrefp vrefn ibias clk rst_n cal cal_code3 cal_code2 cal_code1 cal_code0
+      cal_level2 cal_level1 cal_level0 outp outn code3 code2 code1 code0 vdd 0 basrel
