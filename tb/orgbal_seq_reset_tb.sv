// =============================================================================
// orgbal_seq_reset_tb.sv  reset of the sequencer from unknown inputs
// =============================================================================

`timescale 1ns/1ps

module orgbal_seq_reset_tb;

  // ---------------------------------------------------------------------------
  // Schedule
  // ---------------------------------------------------------------------------

  localparam real CLOCK_PERIOD    = 12.5;
  localparam int  SETTLE_A_FIRST  = 3;
  localparam int  DECIDE_1_FIRST  = SETTLE_A_FIRST + 28;
  localparam int  SETTLE_B_FIRST  = DECIDE_1_FIRST + 12;
  localparam int  DECIDE_2_FIRST  = SETTLE_B_FIRST + 16;
  localparam int  VERDICT_FIRST   = DECIDE_2_FIRST + 12;

  localparam int  UNKNOWN_CYCLES  = 2;
  localparam int  RESET_CYCLES    = 4;
  localparam int  IDLE_CYCLES     = 3;

  // ---------------------------------------------------------------------------
  // Device under test
  // ---------------------------------------------------------------------------

  logic       clk;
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

  wire [6:0] outputs = {verdict, done, cmp_en, att_b, att_a, det_en};

  // The clock stops at X while clock_running is low
  logic clock_running = 1'b0;

  always #(CLOCK_PERIOD / 2.0)
    if (clock_running)
      clk = (clk === 1'b0) ? 1'b1 : 1'b0;

  // ---------------------------------------------------------------------------
  // Unknown output count
  // ---------------------------------------------------------------------------

  // Each output bit counts once in each scenario, from one clock period
  // after rst_n falls until the scenario ends.
  int         unknown_outputs = 0;
  logic       judging = 1'b0;
  logic [6:0] unknown_now;
  string      scenario;

  always @(outputs or judging)
    if (judging) begin
      for (int i = 0; i < 7; i++)
        if ((outputs[i] !== 1'b0 && outputs[i] !== 1'b1) && !unknown_now[i]) begin
          unknown_now[i]  = 1'b1;
          unknown_outputs = unknown_outputs + 1;
          $display("UNKNOWN %0t: %s, output bit %0d is %b", $realtime, scenario, i, outputs[i]);
        end
    end

  // ---------------------------------------------------------------------------
  // Scenario steps
  // ---------------------------------------------------------------------------

  task automatic start_clock();
    if (clk !== 1'b0 && clk !== 1'b1)
      clk = 1'b0;
    clock_running = 1'b1;
  endtask

  task automatic unknown_inputs(input bit stop_clock);
    rst_n   = 1'bx;
    test_en = 1'bx;
    cmp     = 1'bx;
    if (stop_clock) begin
      clock_running = 1'b0;
      clk           = 1'bx;
    end
  endtask

  // rst_n falls with every other input still unknown, then the reset is
  // released into normal mode, which must stay idle.
  task automatic reset_and_judge(input string name);
    scenario    = name;
    unknown_now = '0;

    rst_n = 1'b0;
    #(CLOCK_PERIOD) judging = 1'b1;
    #(RESET_CYCLES * CLOCK_PERIOD);
    start_clock();
    repeat (RESET_CYCLES) @(posedge clk);

    #3.3 test_en = 1'b0;
    cmp = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (IDLE_CYCLES) @(negedge clk);
    judging = 1'b0;
  endtask

  // The scenario is void if the sequencer is not in the step that it names
  task automatic confirm_step(input string name, input int n);
    logic [3:0] expected;

    expected = {n >= VERDICT_FIRST,
                n >= SETTLE_B_FIRST && n < VERDICT_FIRST,
                n >= SETTLE_A_FIRST && n < SETTLE_B_FIRST,
                n >= SETTLE_A_FIRST && n < VERDICT_FIRST};
    if ({done, att_b, att_a, det_en} !== expected)
      $fatal(1, $sformatf("%s: done,att_b,att_a,det_en = %b at cycle %0d, expected %b",
                          name, {done, att_b, att_a, det_en}, n, expected));
  endtask

  // Runs cycle n of a test, puts X on every input, then resets
  task automatic reset_in_step(input string name, input int n, input bit stop_clock);
    rst_n   = 1'b1;
    test_en = 1'b0;
    cmp     = 1'b1;
    start_clock();
    repeat (2) @(posedge clk);

    if (n > 0) begin
      #3.1 test_en = 1'b1;
      repeat (n) @(posedge clk);
      @(negedge clk);
      confirm_step(name, n);
    end

    #1.1 unknown_inputs(stop_clock);
    #(UNKNOWN_CYCLES * CLOCK_PERIOD);
    reset_and_judge($sformatf("%s, clock %s", name, stop_clock ? "at X" : "running"));
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  int scenarios = 0;

  initial begin
    $timeformat(-9, 2, " ns", 0);

    // power-up: every input unknown and the clock not yet running
    unknown_inputs(1'b1);
    #1;
    if (outputs !== 7'bx)
      $fatal(1, $sformatf("outputs %b before the first reset, expected all unknown", outputs));
    #(UNKNOWN_CYCLES * CLOCK_PERIOD);
    reset_and_judge("power-up, clock at X");
    scenarios = scenarios + 1;

    // reset from every step of a test
    for (int stop = 0; stop < 2; stop++) begin
      reset_in_step("idle",                     0,                   stop);
      reset_in_step("synchronizer",             1,                   stop);
      reset_in_step("first cycle of settle A",  SETTLE_A_FIRST,      stop);
      reset_in_step("settle A",                 10,                  stop);
      reset_in_step("firing in decide 1",       DECIDE_1_FIRST,      stop);
      reset_in_step("after a firing",           DECIDE_1_FIRST + 1,  stop);
      reset_in_step("read in decide 1",         DECIDE_1_FIRST + 3,  stop);
      reset_in_step("settle B",                 SETTLE_B_FIRST,      stop);
      reset_in_step("decide 2",                 DECIDE_2_FIRST + 5,  stop);
      reset_in_step("last read in decide 2",    DECIDE_2_FIRST + 11, stop);
      reset_in_step("first cycle of verdict",   VERDICT_FIRST,       stop);
      reset_in_step("verdict",                  VERDICT_FIRST + 3,   stop);
      scenarios = scenarios + 12;
    end

    $display("scenarios = %0d", scenarios);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
