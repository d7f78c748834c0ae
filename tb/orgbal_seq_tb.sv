// =============================================================================
// orgbal_seq_tb.sv  self-checking testbench of the sequencer
// =============================================================================

`timescale 1ns/1ps

module orgbal_seq_tb;

  // ---------------------------------------------------------------------------
  // Expected schedule
  // ---------------------------------------------------------------------------

  localparam real CLOCK_PERIOD    = 12.5;
  localparam int  LATENCY         = 2;
  localparam int  SETTLE_A_CYCLES = 28;
  localparam int  DECIDE_CYCLES   = 12;
  localparam int  SETTLE_B_CYCLES = 16;
  localparam int  FIRE_PERIOD     = 4;
  localparam int  FIRINGS         = 3;

  localparam int  SETTLE_A_FIRST  = LATENCY + 1;
  localparam int  DECIDE_1_FIRST  = SETTLE_A_FIRST + SETTLE_A_CYCLES;
  localparam int  SETTLE_B_FIRST  = DECIDE_1_FIRST + DECIDE_CYCLES;
  localparam int  DECIDE_2_FIRST  = SETTLE_B_FIRST + SETTLE_B_CYCLES;
  localparam int  VERDICT_FIRST   = DECIDE_2_FIRST + DECIDE_CYCLES;
  localparam int  RUN_CYCLES      = VERDICT_FIRST + 4;

  localparam logic [1:0] CODE_NONE = 2'b00;
  localparam logic [1:0] CODE_PASS = 2'b01;
  localparam logic [1:0] CODE_HIGH = 2'b10;
  localparam logic [1:0] CODE_LOW  = 2'b11;

  // ---------------------------------------------------------------------------
  // Model values
  // ---------------------------------------------------------------------------

  // Tone at the B detector gate, divider step, and the detector pair at tt
  localparam real TAP_MV          = 53.0;
  localparam real ATTENUATION     = 0.841;
  localparam real PEDESTAL_MV     = 440.0;
  localparam real CONVERSION      = 0.39;

  // Seeded draws in uV. Each detector takes the pair's 1.25 mV over sqrt(2).
  // The firing noise stands for kickback and drift, at the 0.3 mV target.
  localparam int  THRESHOLD_UV    = 884;
  localparam int  OFFSET_UV       = 370;
  localparam int  NOISE_UV        = 300;
  localparam int  SEED            = 2025;

  // Regeneration of the StrongARM and SR latch
  localparam real REGEN_BASE_NS   = 1.0;
  localparam real REGEN_TAU_NS    = 0.3;
  localparam real REGEN_SWING_MV  = 900.0;
  localparam real REGEN_FLOOR_MV  = 1e-6;

  localparam int  RANDOM_PARTS    = 240;
  localparam int  WATCHDOG_CYCLES = 200_000;

  // ---------------------------------------------------------------------------
  // Device under test
  // ---------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       rst_n;
  logic       test_en;
  logic       cmp;
  logic       det_en;
  logic       att_a;
  logic       att_b;
  logic       cmp_en;
  logic       done;
  logic [1:0] verdict;

  orgbal_seq dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .test_en (test_en),
    .cmp     (cmp),
    .det_en  (det_en),
    .att_a   (att_a),
    .att_b   (att_b),
    .cmp_en  (cmp_en),
    .done    (done),
    .verdict (verdict)
  );

  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  wire [6:0] outputs = {verdict, done, cmp_en, att_b, att_a, det_en};

  // ---------------------------------------------------------------------------
  // Part under test
  // ---------------------------------------------------------------------------

  int   seed = SEED;
  real  amplitude_a_mv;
  real  amplitude_b_mv;
  real  threshold_a_mv;
  real  threshold_b_mv;
  real  offset_mv;
  real  droop_a_mv;
  real  noise_mv [2*FIRINGS];
  logic [2*FIRINGS-1:0] upset_mask;
  real  regen_extra_ns;

  task automatic clean_part(input real imbalance_db);
    amplitude_b_mv = TAP_MV;
    amplitude_a_mv = TAP_MV * 10.0 ** (imbalance_db / 20.0);
    threshold_a_mv = 0.0;
    threshold_b_mv = 0.0;
    offset_mv      = 0.0;
    droop_a_mv     = 0.0;
    upset_mask     = '0;
    regen_extra_ns = 0.0;
    for (int k = 0; k < 2 * FIRINGS; k++)
      noise_mv[k] = 0.0;
  endtask

  task automatic random_part(input real imbalance_db);
    clean_part(imbalance_db);
    threshold_a_mv = $dist_normal(seed, 0, THRESHOLD_UV) / 1000.0;
    threshold_b_mv = $dist_normal(seed, 0, THRESHOLD_UV) / 1000.0;
    offset_mv      = $dist_normal(seed, 0, OFFSET_UV) / 1000.0;
    for (int k = 0; k < 2 * FIRINGS; k++)
      noise_mv[k] = $dist_normal(seed, 0, NOISE_UV) / 1000.0;
  endtask

  // ---------------------------------------------------------------------------
  // Detector pair model
  // ---------------------------------------------------------------------------

  // With det_en low the bleed clamps the hold node, so the output sits at VSS
  function automatic real detector_mv(input real amplitude_mv, input real threshold_mv,
                                      input logic attenuated, input logic enabled);
    if (enabled !== 1'b1)
      return 0.0;
    return PEDESTAL_MV + threshold_mv
           + CONVERSION * amplitude_mv * (attenuated === 1'b1 ? ATTENUATION : 1.0);
  endfunction

  function automatic real difference_mv(input logic det, input logic a, input logic b);
    return detector_mv(amplitude_a_mv, threshold_a_mv, a, det) + (b === 1'b1 ? droop_a_mv : 0.0)
           - detector_mv(amplitude_b_mv, threshold_b_mv, b, det);
  endfunction

  // ---------------------------------------------------------------------------
  // Comparator model
  // ---------------------------------------------------------------------------

  // Clock gate as in sky130_fd_sc_hd__dlclkp_1: the enable is latched while
  // the clock is low, so the comparator fires one cycle after cmp_en rises.
  logic gate_latched = 1'b0;
  wire  comparator_clock = clk & gate_latched;

  always @(clk or cmp_en)
    if (!clk)
      gate_latched <= cmp_en;

  int firing;

  // The output is unknown while the latch regenerates, so a read that comes
  // too early leaves an unknown vote behind.
  always @(posedge comparator_clock) begin
    real  input_mv, magnitude_mv, regen_ns;
    logic result;

    input_mv = difference_mv(det_en, att_a, att_b) + offset_mv;
    if (firing < 2 * FIRINGS)
      input_mv = input_mv + noise_mv[firing];
    result = input_mv > 0.0;
    if (firing < 2 * FIRINGS && upset_mask[firing])
      result = !result;
    firing = firing + 1;

    magnitude_mv = input_mv < 0.0 ? -input_mv : input_mv;
    if (magnitude_mv < REGEN_FLOOR_MV)
      magnitude_mv = REGEN_FLOOR_MV;
    regen_ns = REGEN_BASE_NS + regen_extra_ns
               + REGEN_TAU_NS * $ln(REGEN_SWING_MV / magnitude_mv);
    cmp <= 1'bx;
    cmp <= #(regen_ns) result;
  end

  // ---------------------------------------------------------------------------
  // Expected verdict of the part
  // ---------------------------------------------------------------------------

  // Taken from the part alone: Decide 1 compares A attenuated with B, and
  // Decide 2 compares A with B attenuated, three firings each.
  task automatic model_part(output logic [1:0] code, output int split);
    int   ones [2];
    logic d1, d2;
    real  input_mv;

    ones[0] = 0;
    ones[1] = 0;
    for (int k = 0; k < 2 * FIRINGS; k++) begin
      if (k < FIRINGS)
        input_mv = difference_mv(1'b1, 1'b1, 1'b0);
      else
        input_mv = difference_mv(1'b1, 1'b0, 1'b1);
      input_mv = input_mv + offset_mv + noise_mv[k];
      if ((input_mv > 0.0) != upset_mask[k])
        ones[k / FIRINGS] = ones[k / FIRINGS] + 1;
    end
    split = 0;
    for (int d = 0; d < 2; d++)
      if (ones[d] != 0 && ones[d] != FIRINGS)
        split = split + 1;

    d1 = ones[0] >= 2;
    d2 = ones[1] >= 2;
    if (d1 && !d2)
      code = CODE_NONE;
    else if (d1)
      code = CODE_HIGH;
    else if (!d2)
      code = CODE_LOW;
    else
      code = CODE_PASS;
  endtask

  // ---------------------------------------------------------------------------
  // Bookkeeping
  // ---------------------------------------------------------------------------

  int         failures = 0;
  int         modelled [4];
  int         splits;
  logic [6:0] unknown_seen = '0;
  logic       reset_seen = 1'b0;
  realtime    last_edge = -1.0;

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL %0t: %s", $realtime, message);
  endtask

  always @(posedge clk)
    last_edge = $realtime;

  always @(negedge clk or outputs)
    if (reset_seen)
      for (int i = 0; i < 7; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          unknown_seen[i] = 1'b1;

  // Outputs are flops, so they may only move on a clock edge or on the
  // asynchronous clear from rst_n or test_en.
  always @(outputs)
    if (reset_seen && rst_n === 1'b1 && test_en === 1'b1 && $realtime != last_edge)
      fail($sformatf("outputs moved to %b away from a clock edge", outputs));

  // ---------------------------------------------------------------------------
  // Expected outputs of cycle n after test entry
  // ---------------------------------------------------------------------------

  function automatic logic [6:0] expected_outputs(input int n, input logic [1:0] code);
    logic det, a, b, fire, fin;

    det  = n >= SETTLE_A_FIRST && n < VERDICT_FIRST;
    a    = n >= SETTLE_A_FIRST && n < SETTLE_B_FIRST;
    b    = n >= SETTLE_B_FIRST && n < VERDICT_FIRST;
    fire = (n >= DECIDE_1_FIRST && n < DECIDE_1_FIRST + FIRINGS * FIRE_PERIOD
            && (n - DECIDE_1_FIRST) % FIRE_PERIOD == 0)
        || (n >= DECIDE_2_FIRST && n < DECIDE_2_FIRST + FIRINGS * FIRE_PERIOD
            && (n - DECIDE_2_FIRST) % FIRE_PERIOD == 0);
    fin  = n >= VERDICT_FIRST;
    return {fin ? code : CODE_NONE, fin, fire, b, a, det};
  endfunction

  // ---------------------------------------------------------------------------
  // Sequence steps
  // ---------------------------------------------------------------------------

  int enables_1, enables_2;

  task automatic enter_test_mode();
    @(posedge clk);
    #3.1 test_en = 1'b1;
  endtask

  // Checked at the falling edge, half a cycle after the flops switch
  task automatic check_cycle(input string name, input int n, input logic [1:0] code);
    logic [6:0] expected;

    @(posedge clk);
    @(negedge clk);
    expected = expected_outputs(n, code);
    if (outputs !== expected)
      fail($sformatf("%s cycle %0d: verdict,done,cmp_en,att_b,att_a,det_en = %b, expected %b",
                     name, n, outputs, expected));
    if (cmp_en === 1'b1 && n < SETTLE_B_FIRST)
      enables_1 = enables_1 + 1;
    else if (cmp_en === 1'b1)
      enables_2 = enables_2 + 1;
  endtask

  task automatic check_idle(input string name, input int cycles);
    // first check lands within one cycle of the drop
    @(posedge clk);
    #1;
    if (outputs !== 7'b0)
      fail($sformatf("%s: outputs %b one cycle after leaving, expected idle", name, outputs));
    repeat (cycles) begin
      @(negedge clk);
      if (outputs !== 7'b0)
        fail($sformatf("%s: outputs %b while idle", name, outputs));
    end
  endtask

  task automatic leave_test_mode(input string name, input int idle_cycles);
    @(negedge clk);
    #1.7 test_en = 1'b0;
    check_idle({name, " exit"}, idle_cycles);
  endtask

  // ---------------------------------------------------------------------------
  // Test cases
  // ---------------------------------------------------------------------------

  // One whole sequence of the part that is set up, judged against the code
  // that the part itself gives
  task automatic run_sequence(input string name, input int idle_cycles);
    logic [1:0] code;
    int         split;

    model_part(code, split);
    splits         = splits + split;
    modelled[code] = modelled[code] + 1;
    firing         = 0;
    enables_1      = 0;
    enables_2      = 0;

    enter_test_mode();
    for (int n = 1; n <= RUN_CYCLES; n++)
      check_cycle(name, n, code);

    if (enables_1 != FIRINGS || enables_2 != FIRINGS)
      fail($sformatf("%s: cmp_en high for %0d and %0d cycles, expected %0d per window",
                     name, enables_1, enables_2, FIRINGS));
    if (firing != 2 * FIRINGS)
      fail($sformatf("%s: comparator fired %0d times, expected %0d", name, firing, 2 * FIRINGS));
    if (verdict !== code || done !== 1'b1)
      fail($sformatf("%s: verdict %b done %b, expected %b and 1", name, verdict, done, code));

    leave_test_mode(name, idle_cycles);
  endtask

  // A case whose code is known from the imbalance, or given where the part
  // is disturbed, must give that code in the model before it judges the RTL.
  task automatic run_case(input string name, input logic [1:0] intended);
    logic [1:0] code;
    int         split;

    model_part(code, split);
    if (code !== intended)
      fail($sformatf("%s: the model gives %b, the case is meant for %b", name, code, intended));
    run_sequence(name, 3);
  endtask

  // Drops test_en or rst_n during cycle n of a PASS sequence
  task automatic abort_case(input string name, input int at_cycle, input bit by_reset);
    clean_part(0.0);
    firing = 0;

    enter_test_mode();
    for (int n = 1; n <= at_cycle; n++)
      check_cycle(name, n, CODE_PASS);

    #1.3;
    if (by_reset)
      rst_n = 1'b0;
    else
      test_en = 1'b0;
    check_idle(name, 4);

    test_en = 1'b0;
    #2.2 rst_n = 1'b1;
    repeat (2) @(posedge clk);
  endtask

  // A reset pulse with test_en held high starts a fresh sequence
  task automatic reset_restart_case(input string name, input int at_cycle, input real imbalance_db);
    logic [1:0] code;
    int         split;

    clean_part(0.0);
    firing = 0;
    enter_test_mode();
    for (int n = 1; n <= at_cycle; n++)
      check_cycle(name, n, CODE_PASS);

    #1.3 rst_n = 1'b0;
    check_idle(name, 2);

    clean_part(imbalance_db);
    model_part(code, split);
    firing    = 0;
    enables_1 = 0;
    enables_2 = 0;
    @(posedge clk);
    #3.1 rst_n = 1'b1;
    for (int n = 1; n <= RUN_CYCLES; n++)
      check_cycle({name, " restart"}, n, code);
    if (firing != 2 * FIRINGS || verdict !== code)
      fail($sformatf("%s: %0d firings and verdict %b after the restart, expected %0d and %b",
                     name, firing, verdict, 2 * FIRINGS, code));
    leave_test_mode(name, 3);
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  initial begin
    $timeformat(-9, 2, " ns", 0);

    // reset must win over unknown inputs
    rst_n   = 1'b0;
    test_en = 1'bx;
    cmp     = 1'bx;
    clean_part(0.0);
    firing  = 0;
    #1 reset_seen = 1'b1;
    if (outputs !== 7'b0)
      fail($sformatf("outputs %b in reset, expected idle", outputs));
    repeat (3) @(posedge clk);
    #2.9 test_en = 1'b0;
    repeat (2) @(posedge clk);
    #4.4 rst_n = 1'b1;

    // normal mode with the comparator output still unknown
    repeat (6) @(negedge clk)
      if (outputs !== 7'b0)
        fail($sformatf("outputs %b in normal mode, expected idle", outputs));

    // verdicts of clean parts
    clean_part( 0.0);  run_case("pass 0 dB",   CODE_PASS);
    clean_part( 1.0);  run_case("pass +1 dB",  CODE_PASS);
    clean_part(-1.0);  run_case("pass -1 dB",  CODE_PASS);
    clean_part( 1.4);  run_case("pass +1.4 dB", CODE_PASS);
    clean_part(-1.4);  run_case("pass -1.4 dB", CODE_PASS);
    clean_part( 1.6);  run_case("high +1.6 dB", CODE_HIGH);
    clean_part( 3.0);  run_case("high +3 dB",  CODE_HIGH);
    clean_part(-1.6);  run_case("low -1.6 dB", CODE_LOW);
    clean_part(-3.0);  run_case("low -3 dB",   CODE_LOW);

    // d1 = 1 with d2 = 0: detector A droops once the attenuators swap
    clean_part(2.5);
    droop_a_mv = -15.0;
    run_case("droop on A", CODE_NONE);

    // slow regeneration, read two cycles after the firing
    clean_part( 0.0);  regen_extra_ns = 19.0;  run_case("pass slow", CODE_PASS);
    clean_part( 3.0);  regen_extra_ns = 19.0;  run_case("high slow", CODE_HIGH);
    clean_part(-3.0);  regen_extra_ns = 19.0;  run_case("low slow",  CODE_LOW);

    // one wrong firing in three is outvoted
    for (int i = 0; i < 2 * FIRINGS; i++) begin
      clean_part( 0.0);  upset_mask = 6'b1 << i;  run_case($sformatf("pass upset %0d", i), CODE_PASS);
      clean_part( 3.0);  upset_mask = 6'b1 << i;  run_case($sformatf("high upset %0d", i), CODE_HIGH);
      clean_part(-3.0);  upset_mask = 6'b1 << i;  run_case($sformatf("low upset %0d", i),  CODE_LOW);
    end

    // two wrong firings carry the vote
    clean_part( 0.0);  upset_mask = 6'b000011;  run_case("pass, two upsets in decide 1", CODE_HIGH);
    clean_part( 0.0);  upset_mask = 6'b000101;  run_case("pass, first and last upset in decide 1", CODE_HIGH);
    clean_part( 0.0);  upset_mask = 6'b101000;  run_case("pass, two upsets in decide 2", CODE_LOW);
    clean_part(-3.0);  upset_mask = 6'b110000;  run_case("low, two upsets in decide 2",  CODE_PASS);

    // seeded parts: mismatch of the pair, comparator offset and firing noise
    splits = 0;
    for (int i = 0; i < 4; i++)
      modelled[i] = 0;
    for (int part = 0; part < RANDOM_PARTS; part++) begin
      real imbalance_db;
      imbalance_db = $dist_uniform(seed, -400, 400) / 100.0;
      random_part(imbalance_db);
      run_sequence($sformatf("part %0d at %+.2f dB", part, imbalance_db), 1);
    end
    $display("seeded parts %0d: PASS %0d, HIGH %0d, LOW %0d, code 00 %0d, split decisions %0d",
             RANDOM_PARTS, modelled[CODE_PASS], modelled[CODE_HIGH], modelled[CODE_LOW],
             modelled[CODE_NONE], splits);
    if (modelled[CODE_PASS] == 0 || modelled[CODE_HIGH] == 0 || modelled[CODE_LOW] == 0)
      fail("the seeded parts do not cover PASS, HIGH and LOW");
    if (splits == 0)
      fail("no seeded part splits a vote, so the majority is not exercised");

    // back to back with one idle cycle between tests
    clean_part( 3.0);  run_sequence("high, then one idle cycle", 1);
    clean_part(-3.0);  run_sequence("low, then one idle cycle",  1);
    clean_part( 0.0);  run_sequence("pass, then one idle cycle", 1);

    // leaving test mode or reset at every step
    abort_case("test_en low in the synchronizer",  1,                   1'b0);
    abort_case("test_en low at the first step",    SETTLE_A_FIRST,      1'b0);
    abort_case("test_en low in settle A",          10,                  1'b0);
    abort_case("test_en low at a firing",          DECIDE_1_FIRST + 4,  1'b0);
    abort_case("test_en low in decide 1",          DECIDE_1_FIRST + 6,  1'b0);
    abort_case("test_en low in settle B",          SETTLE_B_FIRST + 5,  1'b0);
    abort_case("test_en low in decide 2",          DECIDE_2_FIRST + 3,  1'b0);
    abort_case("test_en low in verdict",           VERDICT_FIRST + 2,   1'b0);
    abort_case("rst_n low in the synchronizer",    2,                   1'b1);
    abort_case("rst_n low in settle A",            5,                   1'b1);
    abort_case("rst_n low in decide 1",            DECIDE_1_FIRST + 8,  1'b1);
    abort_case("rst_n low in settle B",            SETTLE_B_FIRST + 15, 1'b1);
    abort_case("rst_n low in decide 2",            DECIDE_2_FIRST + 11, 1'b1);
    abort_case("rst_n low in verdict",             VERDICT_FIRST + 1,   1'b1);

    // reset with test_en still high, then a whole sequence of another part
    reset_restart_case("rst_n pulse in decide 1",  DECIDE_1_FIRST + 9,  3.0);
    reset_restart_case("rst_n pulse in decide 2",  DECIDE_2_FIRST + 2, -3.0);
    reset_restart_case("rst_n pulse in verdict",   VERDICT_FIRST + 1,   3.0);

    // a full sequence after the aborts
    clean_part(0.0);
    run_case("pass after aborts", CODE_PASS);

    for (int i = 0; i < 7; i++)
      if (unknown_seen[i])
        fail($sformatf("output bit %0d was unknown after reset", i));

    $display("failures = %0d", failures);
    if (failures == 0)
      $display("SEQ TB PASS");
    else
      $display("SEQ TB FAIL %0d", failures);
    $finish;
  end

  // Watchdog, counted in clock cycles
  initial begin
    repeat (WATCHDOG_CYCLES) @(posedge clk);
    $display("FAIL: watchdog expired after %0d cycles", WATCHDOG_CYCLES);
    $display("SEQ TB FAIL %0d", failures + 1);
    $finish;
  end

endmodule
