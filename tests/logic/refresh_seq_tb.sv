`timescale 1ns / 1ps

// Port rule. REFRESH is synchronous to CLK and high for at least one cycle. CLK must keep
// running until the fourth rising edge after the first edge that samples REFRESH low again,
// so that a long pulse which restarts the sequence completes it, and for two edges after
// RST_N rises. CLK may be stopped otherwise. REFRESH comes from a register on CLK, so it
// changes within 3 us after a rising edge, and a first request may also rise while CLK is stopped.
module refresh_seq_tb;

  localparam real PERIOD = 30517.578;  // 32.768 kHz, in ns
  localparam real LAUNCH = 1000.0;  // REFRESH after a rising edge, in ns
  localparam int HOLD_PERIODS = 100;  // CLK stopped this long before a final check

  typedef enum logic [1:0] {
    CLEARING  = 2'b00,
    RELEASING = 2'b01,
    IDLE      = 2'b11,
    OPEN      = 2'b10
  } state_t;

  logic CLK = 1'b0;
  logic REFRESH = 1'b0;
  logic RST_N = 1'b1;  // driven low at power-up, so the flip-flops see a reset edge
  logic SAMPLE, CLEAR, HOLD;

  state_t expected = CLEARING;
  string case_name = "reset";
  int edge_count = 0;
  int gated_edges = 0;
  int failures = 0;
  int unknown_outputs = 0;
  bit watching = 1'b0;

  // CLOCK GATE
  // The macro's gate (cells/clock_gate.spice) holds GCLK high while HOLD is high.
  wire GCLK = CLK | HOLD;

  always @(posedge GCLK) gated_edges++;

  refresh_seq dut (.GCLK, .REFRESH, .RST_N, .SAMPLE, .CLEAR, .HOLD);

  // REFERENCE MODEL
  function automatic state_t step(state_t state, logic refresh);
    if (state == IDLE && refresh) return OPEN;
    if (state == OPEN) return CLEARING;
    if (state == CLEARING) return RELEASING;
    return IDLE;
  endfunction

  // CHECKS
  // The reduction stands in for $isunknown, which Icarus gets wrong on a concatenation.
  function automatic bit outputs_unknown();
    return (^{SAMPLE, CLEAR, HOLD}) === 1'bx;
  endfunction

  always @(SAMPLE or CLEAR or HOLD)
    if (watching && outputs_unknown()) begin
      unknown_outputs++;
      $display("%s: SAMPLE=%b CLEAR=%b HOLD=%b at %0t", case_name, SAMPLE, CLEAR, HOLD, $time);
    end

  task automatic check(string where);
    logic sample_expected, clear_expected, hold_expected;
    sample_expected = expected == IDLE;
    clear_expected  = expected == CLEARING;
    hold_expected   = expected == IDLE && !REFRESH;
    if (outputs_unknown()) unknown_outputs++;
    if (SAMPLE !== sample_expected || CLEAR !== clear_expected || HOLD !== hold_expected
        || dut.state !== expected) begin
      failures++;
      $display("%s, %s: state %b (expected %s), SAMPLE=%b CLEAR=%b HOLD=%b (expected %b %b %b)",
               case_name, where, dut.state, expected.name(), SAMPLE, CLEAR, HOLD,
               sample_expected, clear_expected, hold_expected);
    end
  endtask

  // STIMULUS
  // clock_edge(r) makes one CLK period whose rising edge samples REFRESH as it stands, and then
  // launches r on REFRESH. The edge must reach the flip-flops unless the model is in IDLE with no
  // request. RST_N changes only while CLK is low.
  task automatic clock_edge(logic refresh);
    int passed;
    bit gated;
    gated = RST_N && expected == IDLE && !REFRESH;
    passed = gated_edges;
    #(PERIOD / 2) CLK = 1'b1;
    edge_count++;
    if (RST_N) expected = step(expected, REFRESH);
    #(LAUNCH);
    if (gated_edges - passed != (gated ? 0 : 1)) begin
      failures++;
      $display("%s, edge %0d: %0d edges on GCLK, expected %0d", case_name, edge_count,
               gated_edges - passed, gated ? 0 : 1);
    end
    REFRESH = refresh;
    #(PERIOD / 4 - LAUNCH) check($sformatf("edge %0d", edge_count));
    #(PERIOD / 4) CLK = 1'b0;
  endtask

  // A first request rises while CLK is stopped low, which only lowers GCLK.
  task automatic request();
    REFRESH = 1'b1;
    #(PERIOD / 8) check("request");
  endtask

  task automatic hold(state_t final_state);
    REFRESH = 1'b0;
    #(HOLD_PERIODS * PERIOD);
    check("CLK stopped");
    if (expected !== final_state) begin
      failures++;
      $display("%s: model ends in %s, expected %s", case_name, expected.name(), final_state.name());
    end
  endtask

  task automatic start(string name);
    case_name = name;
    edge_count = 0;
  endtask

  task automatic reset_now();
    RST_N = 1'b0;
    expected = CLEARING;
    #(PERIOD / 4) check("reset asserted");
  endtask

  task automatic reset_exit();
    #(PERIOD / 4) RST_N = 1'b1;
    repeat (2) clock_edge(1'b0);
  endtask

  // REFRESH high for a number of cycles, then CLK up to a given edge and stopped.
  task automatic refresh_pulse(int cycles, int last_edge);
    request();
    for (int k = 1; k <= last_edge; k++) clock_edge(k < cycles);
  endtask

  // The first edge that samples REFRESH low is cycles + 1, and the rule adds four more.
  task automatic refresh_case(int cycles);
    start($sformatf("refresh %0d cycles", cycles));
    refresh_pulse(cycles, cycles + 1 + 4);
    hold(IDLE);
  endtask

  initial begin
    // RESET
    start("reset");
    #(PERIOD / 8) reset_now();
    watching = 1'b1;
    request();
    clock_edge(1'b1);
    clock_edge(1'b0);
    reset_exit();
    hold(IDLE);

    // PULSES WITHIN THE PORT RULE
    refresh_case(1);
    refresh_case(4);
    refresh_case(5);
    refresh_case(10);

    // CLK RUNNING
    // CLK runs through IDLE, and a request launched from an edge starts the sequence at the next.
    start("CLK running");
    repeat (HOLD_PERIODS) clock_edge(1'b0);
    clock_edge(1'b1);
    repeat (4 + HOLD_PERIODS) clock_edge(1'b0);
    hold(IDLE);

    // OUT-OF-RULE CASES
    // CLK stopped four edges after the request is sampled while REFRESH is still high, so the
    // restarted sequence is left in OPEN with the series switch off and VDIV frozen. Resuming
    // CLK completes it.
    $display("out of rule: REFRESH high 5 cycles, CLK stopped at edge 5, expected to end in OPEN");
    start("out of rule, refresh 5 cycles, CLK stopped at edge 5");
    refresh_pulse(5, 5);
    hold(OPEN);
    start("out of rule, CLK resumed");
    repeat (3) clock_edge(1'b0);
    hold(IDLE);

    // REFRESH held into IDLE that falls while CLK is low. HOLD then rises with CLK low, GCLK
    // rises with it and starts one more sequence at once, which the rule's edges complete.
    $display("out of rule: REFRESH falls while CLK is low in IDLE, expected to start a sequence");
    start("out of rule, REFRESH falls with CLK low");
    refresh_pulse(4, 3);
    clock_edge(1'b1);
    REFRESH = 1'b0;
    expected = OPEN;
    #(PERIOD / 8) check("REFRESH fell");
    #(PERIOD / 8);
    repeat (5) clock_edge(1'b0);
    hold(IDLE);

    // RESET DURING A SEQUENCE
    start("reset in OPEN");
    request();
    clock_edge(1'b1);
    reset_now();
    clock_edge(1'b0);
    clock_edge(1'b0);
    reset_exit();
    hold(IDLE);

    start("reset in RELEASE");
    refresh_pulse(1, 3);
    reset_now();
    reset_exit();
    hold(IDLE);

    start("reset with CLK high in IDLE");
    request();
    #(PERIOD / 2) CLK = 1'b1;
    expected = OPEN;
    #(LAUNCH) REFRESH = 1'b0;
    #(PERIOD / 8) check("edge 1");
    reset_now();
    #(PERIOD / 8) CLK = 1'b0;
    reset_exit();
    hold(IDLE);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
