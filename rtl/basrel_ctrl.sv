// ==============================================================================
// basrel_ctrl.sv  Conversion controller for the Basrel stage
// ==============================================================================
`timescale 1ps/1ps

module basrel_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal,
    input  logic [3:0]  cal_code,
    input  logic [2:0]  cal_level,
    input  logic [15:1] cmp_p,
    input  logic [15:1] cmp_n,
    output logic        ph1,
    output logic        ph1s,
    output logic        ph1e,
    output logic        ph1h,
    output logic        ph2,
    output logic        strobe,
    output logic [15:0] sel,
    output logic        boost,
    output logic [2:0]  cal_p,
    output logic [2:0]  cal_n,
    output logic [3:0]  code
);

  // ----------------------------------------------------------------------------
  // Declarations
  // ----------------------------------------------------------------------------
  logic [3:0]  tick;
  logic        cal_mode;
  logic [3:0]  cal_code_held;
  logic        strobe_hold;
  logic        timeout;
  logic        open_ph2;
  logic        close_ph2;
  logic        clear_strobe;
  logic [2:0]  gate_p;
  logic [2:0]  gate_n;
  logic [3:0]  select_code;
  logic        sample_input;
  logic [2:0]  level_p;
  logic [2:0]  level_n;

  // ----------------------------------------------------------------------------
  // Calibration gate decode
  // ----------------------------------------------------------------------------
  // Bit 0 is tap 7, bit 1 tap 8, bit 2 tap 9. Levels 5 and 6 fall back to level
  // 2. Level 7 closes no gate: the samplers take the input, and only the code is
  // forced, which steps X from the input to any tap.
  always_comb begin
    case (cal_level)
      3'd0:    begin gate_p = 3'b001; gate_n = 3'b100; end
      3'd1:    begin gate_p = 3'b001; gate_n = 3'b010; end
      3'd3:    begin gate_p = 3'b100; gate_n = 3'b010; end
      3'd4:    begin gate_p = 3'b100; gate_n = 3'b001; end
      3'd7:    begin gate_p = 3'b000; gate_n = 3'b000; end
      default: begin gate_p = 3'b010; gate_n = 3'b010; end
    endcase
  end

  assign sample_input = !cal || cal_level == 3'd7;

  // ----------------------------------------------------------------------------
  // Rising-edge sequencer
  // ----------------------------------------------------------------------------
  // tick names the tick that the next rising edge begins, so the reset value 0
  // makes the first edge after release the start of a conversion.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tick          <= 4'd0;
      ph1           <= 1'b0;
      ph1s          <= 1'b0;
      cal_mode      <= 1'b0;
      cal_code_held <= 4'd0;
      level_p       <= 3'b000;
      level_n       <= 3'b000;
      timeout       <= 1'b0;
      open_ph2      <= 1'b0;
      close_ph2     <= 1'b0;
      clear_strobe  <= 1'b0;
    end else begin
      tick <= tick + 4'd1;

      // sample phase and calibration setup
      if (tick == 4'd0) begin
        ph1           <= 1'b1;
        ph1s          <= sample_input;
        cal_mode      <= cal;
        cal_code_held <= cal_code;
        level_p       <= cal ? gate_p : 3'b000;
        level_n       <= cal ? gate_n : 3'b000;
      end else if (tick == 4'd7) begin
        ph1     <= 1'b0;
        ph1s    <= 1'b0;
      end else if (tick == 4'd8) begin
        level_p <= 3'b000;
        level_n <= 3'b000;
      end

      // select timeout
      if (tick == 4'd9)
        timeout <= 1'b1;
      else if (tick == 4'd0)
        timeout <= 1'b0;

      // falling-edge decodes for ticks 8, 0 and 1
      open_ph2     <= (tick == 4'd7);
      close_ph2    <= (tick == 4'd15);
      clear_strobe <= (tick == 4'd0);
    end
  end

  // PH1E and PH1H leave the controller with PH1. Their drivers give PH1E its
  // lead and drop the hold line after the top plates open and before the
  // samplers do.
  assign ph1e = ph1;
  assign ph1h = ph1;

  // The calibration gates stay enabled until PH2 rises, so that their drivers,
  // which also wait for PH1H, open them after the top plates. Closed with PH1,
  // they kicked X through the wiring as the top plates opened.
  assign cal_p = level_p & {3{!ph2}};
  assign cal_n = level_n & {3{!ph2}};

  // ----------------------------------------------------------------------------
  // Falling-edge sequencer
  // ----------------------------------------------------------------------------
  // The half tick k.5 acts on a decode registered at tick k, so that tick
  // decoding stays off the half-tick paths at 480 MHz.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ph2         <= 1'b0;
      strobe_hold <= 1'b0;
      code        <= 4'd0;
    end else begin
      if (open_ph2) begin
        ph2         <= 1'b1;
        strobe_hold <= 1'b1;
      end else if (close_ph2) begin
        ph2  <= 1'b0;
        code <= select_code;
      end else if (clear_strobe) begin
        strobe_hold <= 1'b0;
      end
    end
  end

  // STROBE rises at tick 7.5 and falls at tick 0, on opposite clock edges, so the
  // falling-edge strobe_hold is cut off by PH1.
  assign strobe = strobe_hold & !ph1;

  // ----------------------------------------------------------------------------
  // Select
  // ----------------------------------------------------------------------------
  // The select is its own module, and synthesis should keep it so, because
  // otherwise the half-tick code enable can be merged deep into the select cone.
  basrel_select select (
    .cmp_p         (cmp_p),
    .cmp_n         (cmp_n),
    .ph2           (ph2),
    .timeout       (timeout),
    .cal_mode      (cal_mode),
    .cal_code_held (cal_code_held),
    .sel           (sel),
    .boost         (boost),
    .select_code   (select_code)
  );

endmodule

// ------------------------------------------------------------------------------
// Self-timed select
// ------------------------------------------------------------------------------
module basrel_select (
    input  logic [15:1] cmp_p,
    input  logic [15:1] cmp_n,
    input  logic        ph2,
    input  logic        timeout,
    input  logic        cal_mode,
    input  logic [3:0]  cal_code_held,
    output logic [15:0] sel,
    output logic        boost,
    output logic [3:0]  select_code
);

  // ----------------------------------------------------------------------------
  // Declarations
  // ----------------------------------------------------------------------------
  logic [15:1] undecided;
  logic [15:1] blocked;
  logic [15:1] rail_p;
  logic [15:1] rail_n;
  logic [16:0] edge_p;
  logic [16:0] edge_n;
  logic [15:1] fixed_p;
  logic [16:1] fixed_n;
  logic [15:0] step;
  logic        all_done;
  logic        select_open;

  // ----------------------------------------------------------------------------
  // Timeout hold
  // ----------------------------------------------------------------------------
  // The latch keeps, from the timeout on, which comparators were still undecided.
  // They then read as 0 even if they decide later. A decided rail stays high
  // until the strobe falls at tick 0, so it needs no latch in its path.
  // A comparator that decides inside the latch aperture at tick 9 can still
  // glitch the select, as any asynchronous input can.
  always_latch begin
    if (!timeout)
      undecided <= ~(cmp_p | cmp_n);
  end

  assign blocked = undecided & {15{timeout}};

  // ----------------------------------------------------------------------------
  // Rails
  // ----------------------------------------------------------------------------
  // A comparator with both rails high reads as 1, which masks its N rail with P.
  // Apart from a decision at the timeout, that mask is the only term that can
  // fall, so only this illegal case can glitch the select.
  assign rail_p = cmp_p & ~blocked;
  assign rail_n = blocked | (cmp_n & ~cmp_p);

  // ----------------------------------------------------------------------------
  // Bubble correction
  // ----------------------------------------------------------------------------
  // Majority of each bit and its neighbours, on each rail. A majority is
  // monotonic, so the corrected rails still only rise.
  assign edge_p = {1'b0, rail_p, 1'b1};
  assign edge_n = {1'b1, rail_n, 1'b0};

  always_comb begin
    for (int k = 1; k <= 15; k++) begin
      fixed_p[k] = (edge_p[k-1] & edge_p[k])
                 | (edge_p[k]   & edge_p[k+1])
                 | (edge_p[k-1] & edge_p[k+1]);
      fixed_n[k] = (edge_n[k-1] & edge_n[k])
                 | (edge_n[k]   & edge_n[k+1])
                 | (edge_n[k-1] & edge_n[k+1]);
    end
    fixed_n[16] = 1'b1;
  end

  // ----------------------------------------------------------------------------
  // Step decode
  // ----------------------------------------------------------------------------
  // Step j needs a run of corrected ones up to j and a corrected 0 above it.
  // Both only rise and at most one step can ever hold, so the select cannot
  // show two bits however the enable races the rails. Two bubbles that survive
  // the majority take the lowest step, still without a glitch.
  always_comb begin
    logic run;
    run = 1'b1;
    for (int j = 0; j < 16; j++) begin
      if (j > 0)
        run = run & fixed_p[j];
      step[j] = run & fixed_n[j+1];
    end
  end

  // ----------------------------------------------------------------------------
  // Select
  // ----------------------------------------------------------------------------
  // all 15 comparators or the timeout
  assign all_done    = &(cmp_p | cmp_n);
  assign select_open = all_done | timeout;

  // In calibration the comparators still fire, and the held code waits for them
  // as a conversion's code would, so the DAC steps with a conversion's timing.
  always_comb begin
    for (int j = 0; j < 16; j++)
      sel[j] = ph2 & select_open & (cal_mode ? (cal_code_held == 4'(j)) : step[j]);
  end

  // BOOST is taken from the selects so that it never leads them.
  assign boost = |sel;

  // one-hot to binary
  always_comb begin
    select_code = 4'd0;
    for (int j = 0; j < 16; j++)
      if (sel[j])
        select_code = select_code | 4'(j);
  end

endmodule
