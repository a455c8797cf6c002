module settle_ctrl #(
  // wait after the gates open. a release at zero leaves under 2% of full scale, so the
  // wait only lets the pseudo-resistors' gate bias settle after a power-up, which takes
  // up to 1.7 ms at ss and -40 c: 2^12 cycles (4.1 ms at 1 mhz) leaves twice that
  parameter int unsigned WAIT_CYCLES = 1 << 12,
  // wait after a wake's window. the bias is back within the window, and the gate bias on
  // its way back from the high-resistance side only lowers the high-pass corner for a while
  parameter int unsigned WAKE_WAIT_CYCLES = 64
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       resettle,
  input  logic [1:0] settle_sel,
  input  logic       wake,
  output logic       fast_settle,
  output logic       ready
);

  // wide enough for the longest window too, whatever the waits
  localparam int unsigned LONGEST    = WAIT_CYCLES > WAKE_WAIT_CYCLES ? WAIT_CYCLES : WAKE_WAIT_CYCLES;
  localparam int unsigned COUNT_BITS = $clog2(LONGEST > 4096 ? LONGEST : 4096);

  typedef enum logic [1:0] {
    START,
    SETTLE,
    WAIT,
    READY
  } state_t;

  state_t                state;
  logic [COUNT_BITS-1:0] count;
  logic [1:0]            sync;
  logic                  rst_sync_n;
  logic                  start_wake;
  logic                  waking;

  // reset synchroniser: asserts at once, releases on the second edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};
  end

  assign rst_sync_n = sync[1];

  // window of 64, 256, 1024 or 4096 cycles, less the edge that starts it
  function automatic logic [COUNT_BITS-1:0] window_last(input logic [1:0] sel);
    window_last = COUNT_BITS'((64 << (2 * sel)) - 1);
  endfunction

  // a wake takes the shortest window whatever settle_sel is. the start edge decides, so a
  // resettle on that edge still gives a wake, and one on any later edge the full sequence
  assign start_wake = state == START && wake;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state       <= START;
      count       <= '0;
      waking      <= 1'b0;
      fast_settle <= 1'b1;
      ready       <= 1'b0;
    end else if (resettle || state == START) begin
      state       <= SETTLE;
      count       <= window_last(start_wake ? 2'd0 : settle_sel);
      waking      <= start_wake;
      fast_settle <= 1'b1;
      ready       <= 1'b0;
    end else begin
      case (state)
        SETTLE:
          if (count == '0) begin
            state       <= WAIT;
            count       <= COUNT_BITS'((waking ? WAKE_WAIT_CYCLES : WAIT_CYCLES) - 1);
            fast_settle <= 1'b0;
          end else begin
            count <= count - 1'b1;
          end

        WAIT:
          if (count == '0) begin
            state <= READY;
            ready <= 1'b1;
          end else begin
            count <= count - 1'b1;
          end

        default: ;
      endcase
    end
  end

endmodule
