// Divider refresh sequencer, one CLK period a state, clocked through the macro's clock gate.
module refresh_seq (input logic GCLK, REFRESH, RST_N, output logic SAMPLE, CLEAR, HOLD);

  // Gray code, so every step changes one flip-flop and the decoded outputs cannot glitch
  typedef enum logic [1:0] {
    S_CLEAR   = 2'b00,
    S_RELEASE = 2'b01,
    S_IDLE    = 2'b11,
    S_OPEN    = 2'b10
  } state_t;

  state_t state, next;

  // The clock gate holds GCLK high while HOLD is high, so an edge reaches IDLE only with a request and
  // every edge moves the state on.
  always_comb
    case (state)
      S_IDLE:    next = S_OPEN;
      S_OPEN:    next = S_CLEAR;
      S_CLEAR:   next = S_RELEASE;
      default:   next = S_IDLE;
    endcase

  always_ff @(posedge GCLK or negedge RST_N)
    if (!RST_N) state <= S_CLEAR;
    else        state <= next;

  assign SAMPLE = state == S_IDLE;
  assign CLEAR  = state == S_CLEAR;

  // HOLD may rise only while CLK is high, or the gate would pass a false edge. It rises after a GCLK edge
  // into IDLE or when REFRESH falls, and REFRESH comes from a register on CLK.
  assign HOLD = SAMPLE && !REFRESH;

endmodule
