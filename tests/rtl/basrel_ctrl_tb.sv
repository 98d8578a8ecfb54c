// ==============================================================================
// basrel_ctrl_tb.sv  Directed self-checking testbench for the controller
// ==============================================================================
`timescale 1ps/1ps

module basrel_ctrl_tb;

  // ----------------------------------------------------------------------------
  // Timing
  // ----------------------------------------------------------------------------
  localparam int    TICK_PS    = 3125;      // 320 MHz, 20 MS/s
  localparam int    HIGH_PS    = 1562;
  localparam int    LOW_PS     = TICK_PS - HIGH_PS;
  localparam int    SAMPLE_PS  = 100;       // level checks after each edge
  localparam real   SEGMENT_MV = 62.5;      // comparator threshold step

  localparam int    ENABLE_DONE    = 0;
  localparam int    ENABLE_TIMEOUT = 1;
  localparam int    ENABLE_PH2     = 2;

  // ----------------------------------------------------------------------------
  // Device under test
  // ----------------------------------------------------------------------------
  logic        clk = 1'b0;
  logic        rst_n;
  logic        cal;
  logic [3:0]  cal_code;
  logic [2:0]  cal_level;
  logic [15:1] cmp_p;
  logic [15:1] cmp_n;
  logic        ph1, ph1s, ph1e, ph1h, ph2, strobe, boost;
  logic [15:0] sel;
  logic [2:0]  cal_p, cal_n;
  logic [3:0]  code;

  basrel_ctrl dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .cal       (cal),
    .cal_code  (cal_code),
    .cal_level (cal_level),
    .cmp_p     (cmp_p),
    .cmp_n     (cmp_n),
    .ph1       (ph1),
    .ph1s      (ph1s),
    .ph1e      (ph1e),
    .ph1h      (ph1h),
    .ph2       (ph2),
    .strobe    (strobe),
    .sel       (sel),
    .boost     (boost),
    .cal_p     (cal_p),
    .cal_n     (cal_n),
    .code      (code)
  );

  always begin
    #LOW_PS  clk = 1'b1;
    #HIGH_PS clk = 1'b0;
  end

  // ----------------------------------------------------------------------------
  // Bookkeeping
  // ----------------------------------------------------------------------------
  int          failures        = 0;
  int          unknown_outputs = 0;
  int          checks          = 0;
  int          conversion      = 0;
  string       case_name       = "reset";
  bit          reset_seen      = 1'b0;
  time         last_edge       = 0;
  time         boost_rise      = -1;
  int          boost_rises     = 0;
  int          lag_ps          = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0t ps  conversion %0d (%s): %s", $time, conversion, case_name, what);
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok)
      fail(what);
  endtask

  function automatic int count_bits(input logic [15:0] value);
    int n = 0;
    for (int i = 0; i < 16; i++)
      n += value[i];
    return n;
  endfunction

  function automatic logic [15:0] one_hot(input int index);
    return 16'b1 << index;
  endfunction

  // ----------------------------------------------------------------------------
  // Comparator model
  // ----------------------------------------------------------------------------
  // Comparator k fires when the input exceeds (k - 8) x 62.5 mV. Each has its own
  // delay after the strobe, and can be made to stick, raise both rails or flip.
  real         vin_mv      = 0.0;
  int          cmp_delay [1:15];
  bit          cmp_stuck [1:15];
  bit          cmp_both  [1:15];
  bit          cmp_flip  [1:15];
  bit          model_on    = 1'b0;
  int unsigned strobe_id   = 0;

  function automatic real level_for(input int code_value);
    return (real'(code_value) - 7.5) * SEGMENT_MV;
  endfunction

  always @(negedge strobe) begin
    strobe_id++;
    if (model_on) begin
      cmp_p = '0;
      cmp_n = '0;
    end
  end

  for (genvar k = 1; k <= 15; k++) begin : comparator
    always @(posedge strobe) begin : decide
      int unsigned id;
      bit          fired;
      id = strobe_id;
      if (model_on && !cmp_stuck[k]) begin
        #(cmp_delay[k]);
        if (strobe === 1'b1 && strobe_id == id) begin
          fired = (vin_mv > real'(k - 8) * SEGMENT_MV) ^ cmp_flip[k];
          cmp_p[k] = cmp_both[k] | fired;
          cmp_n[k] = cmp_both[k] | !fired;
        end
      end
    end
  end

  task automatic comparators_nominal();
    for (int k = 1; k <= 15; k++) begin
      cmp_delay[k] = 150 + 37 * ((k * 7) % 15);
      cmp_stuck[k] = 1'b0;
      cmp_both[k]  = 1'b0;
      cmp_flip[k]  = 1'b0;
    end
  endtask

  function automatic int slowest_delay();
    int slowest = 0;
    for (int k = 1; k <= 15; k++)
      if (cmp_delay[k] > slowest)
        slowest = cmp_delay[k];
    return slowest;
  endfunction

  // ----------------------------------------------------------------------------
  // Monitors
  // ----------------------------------------------------------------------------
  always @(clk)
    last_edge = $time;

  always @(posedge boost) begin
    boost_rise = $time;
    boost_rises++;
  end

  // clocked outputs move only on clock edges
  always @(ph1, ph1s, ph1e, ph1h, ph2, strobe, cal_p, cal_n, code)
    if (rst_n === 1'b1 && model_on)
      check($time - last_edge <= lag_ps, "clocked output changed between clock edges");

  // non-overlap of the two phases
  always @(ph1, ph1s, ph1e, ph1h, ph2)
    if (model_on)
      check(!(ph2 === 1'b1 && (ph1 === 1'b1 || ph1s === 1'b1 || ph1e === 1'b1 || ph1h === 1'b1)),
            "ph2 overlaps ph1, ph1s, ph1e or ph1h");

  // select one-hot or zero, and held while enabled
  always @(sel) begin
    if (model_on) begin
      check(count_bits(sel) <= 1, $sformatf("sel has %0d bits set (%b)", count_bits(sel), sel));
      if (ph2 === 1'b1 && boost === 1'b1 && $time > boost_rise)
        fail($sformatf("sel changed while enabled (%b)", sel));
    end
  end

  // calibration gates: one bit a side at most, never with a select
  always @(sel, cal_p, cal_n)
    if (model_on) begin
      check(count_bits(16'(cal_p)) <= 1 && count_bits(16'(cal_n)) <= 1,
            $sformatf("cal gates p %b n %b have more than one bit", cal_p, cal_n));
      check(!((cal_p != 0 || cal_n != 0) && sel != 0),
            $sformatf("cal gates p %b n %b overlap sel %b", cal_p, cal_n, sel));
    end

  // unknown outputs once reset has been applied
  always @(ph1, ph1s, ph1e, ph1h, ph2, strobe, sel, boost, cal_p, cal_n, code)
    if (reset_seen && outputs_unknown()) begin
      unknown_outputs++;
      $display("UNKNOWN %0t ps  conversion %0d (%s): an output is x or z", $time, conversion, case_name);
    end

  // Icarus 13 returns 1 from $isunknown on some known concatenations (seen with
  // widths of 10 and 49 bits), so a reduction XOR, which is x for any x or z
  // bit, stands in for it.
  function automatic bit outputs_unknown();
    return (^{ph1, ph1s, ph1e, ph1h, ph2, strobe, sel, boost, cal_p, cal_n, code}) === 1'bx;
  endfunction

  task automatic check_outputs_zero(input string when);
    checks++;
    if (outputs_unknown()) begin
      unknown_outputs++;
      $display("UNKNOWN %0t ps  (%s): an output is x or z", $time, when);
    end
    check({ph1, ph1s, ph1e, ph1h, ph2, strobe, sel, boost, cal_p, cal_n, code} == '0,
          $sformatf("outputs not all 0 %s", when));
  endtask

  // ----------------------------------------------------------------------------
  // Calibration gate table
  // ----------------------------------------------------------------------------
  function automatic logic [5:0] gates_for(input int level);
    case (level)
      0:       return {3'b001, 3'b100};    // p tap 7, n tap 9
      1:       return {3'b001, 3'b010};    // p tap 7, n tap 8
      3:       return {3'b100, 3'b010};    // p tap 9, n tap 8
      4:       return {3'b100, 3'b001};    // p tap 9, n tap 7
      7:       return {3'b000, 3'b000};    // input sampled, code forced
      default: return {3'b010, 3'b010};    // p tap 8, n tap 8
    endcase
  endfunction

  // ----------------------------------------------------------------------------
  // One conversion
  // ----------------------------------------------------------------------------
  // Called between the tick-15.5 edge of the previous conversion and the next
  // rising edge. Checks levels after every edge, the enable time and the code.
  int          previous_code = 0;

  task automatic convert(input string name, input bit cal_mode, input int forced_code,
                         input int level, input int expected_code, input int enable_kind,
                         input int enable_delay, input bit scramble_cal, input int reset_at);
    time   t0, strobe_time, expected_enable;
    bit    expect_ph1, expect_ph2, expect_strobe, expect_boost;
    logic  [5:0] expect_gates;
    int    select_code;

    case_name  = name;
    cal        = cal_mode;
    cal_code   = 4'(forced_code);
    cal_level  = 3'(level);
    select_code = cal_mode ? forced_code : expected_code;

    @(posedge clk);
    t0          = $time;
    conversion++;
    boost_rise  = -1;
    boost_rises = 0;
    strobe_time = t0 + 7 * TICK_PS + HIGH_PS;
    case (enable_kind)
      ENABLE_DONE:    expected_enable = strobe_time + enable_delay;
      ENABLE_TIMEOUT: expected_enable = t0 + 9 * TICK_PS;
      default:        expected_enable = strobe_time;
    endcase

    for (int h = 0; h < 32; h++) begin
      if (h > 0)
        @(clk);
      #SAMPLE_PS;

      // reset in the middle of the conversion
      if (h == reset_at) begin
        #(TICK_PS / 5);
        rst_n = 1'b0;
        #(1 + lag_ps);
        check_outputs_zero("just after reset in a conversion");
        repeat (5) begin
          @(clk);
          #SAMPLE_PS;
          check_outputs_zero("while reset is held");
        end
        #(HIGH_PS / 3);
        rst_n         = 1'b1;
        previous_code = 0;
        return;
      end

      // calibration inputs are taken at tick 0 only
      if (scramble_cal && h == 6) begin
        cal       = !cal_mode;
        cal_code  = ~4'(forced_code);
        cal_level = 3'(level + 3);
      end

      expect_ph1    = (h <= 13);
      expect_ph2    = (h >= 15 && h <= 30);
      expect_strobe = (h >= 15);
      expect_boost  = expect_ph2 && ($time >= expected_enable);
      expect_gates  = (cal_mode && h <= 14) ? gates_for(level) : 6'b0;

      check(ph1 === expect_ph1,  $sformatf("ph1 %b at half tick %0d", ph1, h));
      check(ph1e === expect_ph1, $sformatf("ph1e %b at half tick %0d", ph1e, h));
      check(ph1h === expect_ph1, $sformatf("ph1h %b at half tick %0d", ph1h, h));
      check(ph1s === (expect_ph1 && (!cal_mode || level == 7)),
            $sformatf("ph1s %b at half tick %0d", ph1s, h));
      check(ph2 === expect_ph2,  $sformatf("ph2 %b at half tick %0d", ph2, h));
      check(strobe === expect_strobe, $sformatf("strobe %b at half tick %0d", strobe, h));
      check({cal_p, cal_n} === expect_gates,
            $sformatf("cal gates p %b n %b at half tick %0d", cal_p, cal_n, h));
      check(boost === expect_boost, $sformatf("boost %b at half tick %0d", boost, h));
      check(sel === (expect_boost ? one_hot(select_code) : 16'b0),
            $sformatf("sel %b at half tick %0d, expected code %0d", sel, h, select_code));
      if (h < 31)
        check(code === 4'(previous_code), $sformatf("code %0d at half tick %0d", code, h));
      else
        check(code === 4'(select_code), $sformatf("code %0d after tick 15.5, expected %0d",
                                                  code, select_code));
    end

    check(boost_rises == 1, $sformatf("select enabled %0d times", boost_rises));
    check(boost_rise >= expected_enable && boost_rise <= expected_enable + lag_ps,
          $sformatf("select enabled at %0t ps after tick 0, expected %0t ps",
                    boost_rise - t0, expected_enable - t0));
    if (enable_kind == ENABLE_DONE)
      check(expected_enable < t0 + 9 * TICK_PS - TICK_PS / 4, "decision too close to the timeout");
    previous_code = select_code;
  endtask

  task automatic normal(input string name, input int expected_code, input int enable_kind,
                        input int enable_delay);
    convert(name, 1'b0, 0, 0, expected_code, enable_kind, enable_delay, 1'b0, -1);
  endtask

  // ----------------------------------------------------------------------------
  // Test sequence
  // ----------------------------------------------------------------------------
  initial begin
    // Gate-level runs with cell delays pass +lag_ps=N, the most that an output
    // may trail the edge or decision that caused it.
    void'($value$plusargs("lag_ps=%d", lag_ps));

    // reset with unknown inputs
    rst_n     = 1'b0;
    cal       = 1'bx;
    cal_code  = 'x;
    cal_level = 'x;
    cmp_p     = 'x;
    cmp_n     = 'x;
    #(1 + lag_ps);
    reset_seen = 1'b1;
    check_outputs_zero("at reset with unknown inputs");
    repeat (6) begin
      @(clk);
      #SAMPLE_PS;
      check_outputs_zero("in reset with unknown inputs");
    end

    // release between edges
    comparators_nominal();
    cal      = 1'b0;
    cal_code = '0;
    cal_level = '0;
    cmp_p    = '0;
    cmp_n    = '0;
    model_on = 1'b1;
    @(negedge clk);
    #(HIGH_PS / 3);
    rst_n = 1'b1;
    check_outputs_zero("after reset release");

    // repeated code, enable from the dual-rail outputs
    vin_mv = level_for(10) + 3.0;
    repeat (4)
      normal("repeated code 10", 10, ENABLE_DONE, slowest_delay());

    // one late comparator, still before the timeout
    comparators_nominal();
    vin_mv       = level_for(6) - 5.0;
    cmp_delay[6] = 3800;
    normal("late comparator 6", 6, ENABLE_DONE, 3800);

    // comparator that never resolves
    comparators_nominal();
    vin_mv        = level_for(10);
    cmp_stuck[10] = 1'b1;
    normal("comparator 10 never resolves", 9, ENABLE_TIMEOUT, 0);

    // comparator that decides after the timeout
    comparators_nominal();
    vin_mv        = level_for(12);
    cmp_delay[12] = 5500;
    normal("comparator 12 decides after the timeout", 11, ENABLE_TIMEOUT, 0);

    // both rails high
    comparators_nominal();
    vin_mv      = level_for(6);
    cmp_both[7] = 1'b1;
    normal("both rails on comparator 7", 7, ENABLE_DONE, slowest_delay());
    cmp_both[7]  = 1'b0;
    cmp_both[12] = 1'b1;
    normal("both rails on comparator 12, lone 1", 6, ENABLE_DONE, slowest_delay());

    // bubbles
    comparators_nominal();
    vin_mv      = level_for(5);
    cmp_flip[9] = 1'b1;
    normal("lone 1 at comparator 9", 5, ENABLE_DONE, slowest_delay());
    comparators_nominal();
    vin_mv      = level_for(10);
    cmp_flip[4] = 1'b1;
    normal("lone 0 at comparator 4", 10, ENABLE_DONE, slowest_delay());
    comparators_nominal();
    vin_mv      = level_for(6);
    cmp_flip[1] = 1'b1;
    normal("lone 0 at comparator 1", 6, ENABLE_DONE, slowest_delay());
    comparators_nominal();
    vin_mv       = level_for(3);
    cmp_flip[15] = 1'b1;
    normal("lone 1 at comparator 15", 3, ENABLE_DONE, slowest_delay());

    // bubbles that survive correction take the lowest step
    comparators_nominal();
    vin_mv       = level_for(4);
    cmp_flip[9]  = 1'b1;
    cmp_flip[10] = 1'b1;
    normal("pair of 1s at comparators 9 and 10", 4, ENABLE_DONE, slowest_delay());
    comparators_nominal();
    vin_mv      = level_for(12);
    cmp_flip[5] = 1'b1;
    cmp_flip[6] = 1'b1;
    normal("pair of 0s at comparators 5 and 6", 4, ENABLE_DONE, slowest_delay());

    // every code, with the delays reshuffled each time
    for (int j = 0; j <= 15; j++) begin
      comparators_nominal();
      for (int k = 1; k <= 15; k++)
        cmp_delay[k] = 120 + 53 * ((k * (j + 2)) % 29);
      vin_mv = level_for(j);
      normal($sformatf("code %0d", j), j, ENABLE_DONE, slowest_delay());
    end

    // Calibration, every level, inputs changed during the conversion. The
    // comparators fire as in a conversion, and the forced select waits for them.
    comparators_nominal();
    vin_mv = level_for(8);
    for (int level = 0; level < 8; level++)
      convert($sformatf("calibration level %0d", level), 1'b1, (level * 5 + 3) % 16, level,
              0, ENABLE_DONE, slowest_delay(), 1'b1, -1);
    convert("calibration code 0", 1'b1, 0, 2, 0, ENABLE_DONE, slowest_delay(), 1'b0, -1);
    convert("calibration code 15", 1'b1, 15, 4, 0, ENABLE_DONE, slowest_delay(), 1'b0, -1);
    convert("forced code 0 on a sampled input", 1'b1, 0, 7, 0, ENABLE_DONE, slowest_delay(),
            1'b0, -1);

    // calibration with one late and one stuck comparator
    comparators_nominal();
    cmp_delay[3] = 3800;
    convert("calibration, late comparator 3", 1'b1, 9, 1, 0, ENABLE_DONE, 3800, 1'b0, -1);
    comparators_nominal();
    cmp_stuck[8] = 1'b1;
    convert("calibration, comparator 8 never resolves", 1'b1, 5, 3, 0, ENABLE_TIMEOUT, 0, 1'b0, -1);
    comparators_nominal();

    // back to normal conversions after calibration
    vin_mv = level_for(9);
    normal("code 9 after calibration", 9, ENABLE_DONE, slowest_delay());

    // reset in the middle of a conversion, with the select enabled
    vin_mv = level_for(13);
    convert("reset at tick 10", 1'b0, 0, 0, 13, ENABLE_DONE, slowest_delay(), 1'b0, 20);
    normal("first conversion after reset", 13, ENABLE_DONE, slowest_delay());
    vin_mv = level_for(2);
    convert("reset in calibration at tick 3", 1'b1, 11, 3, 0, ENABLE_DONE, slowest_delay(), 1'b0, 6);
    normal("code 2 after reset", 2, ENABLE_DONE, slowest_delay());

    // summary
    $display("conversions = %0d", conversion);
    $display("checks = %0d", checks);
    $display("directed_failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0 || unknown_outputs != 0)
      $fatal(1, "controller testbench failed");
    $finish;
  end

endmodule
