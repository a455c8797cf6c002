module chop_div #(
  parameter int unsigned HOLD_CYCLES   = 3,
  parameter int unsigned SETTLE_CYCLES = 4
) (
  input  logic clk,
  input  logic rst_n,
  input  logic run,
  input  logic chop_sel,
  output logic chop,
  output logic hold,
  output logic acquire
);

  // half periods of 1 MHz / 32 and 1 MHz / 64
  localparam int unsigned HALF_SHORT   = 16;
  localparam int unsigned HALF_LONG    = 32;
  localparam int unsigned COUNT_BITS   = $clog2(HALF_LONG);
  localparam int unsigned QUIET_CYCLES = HOLD_CYCLES + SETTLE_CYCLES;

  if (HOLD_CYCLES < 1 || QUIET_CYCLES >= HALF_SHORT) begin : bad_cycles
    $error("chop_div: the hold and the settling must end within the short half period");
  end

  logic [COUNT_BITS-1:0] count;
  logic [COUNT_BITS-1:0] count_next;
  logic                  toggle;

  assign toggle     = count == COUNT_BITS'((chop_sel ? HALF_LONG : HALF_SHORT) - 1);
  assign count_next = count + 1'b1;

  // hold and acquire are set and cleared by the count, so they stay idle until the first toggle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count   <= '0;
      chop    <= 1'b0;
      hold    <= 1'b0;
      acquire <= 1'b1;
    end else if (!run) begin
      count   <= '0;
      chop    <= 1'b0;
      hold    <= 1'b0;
      acquire <= 1'b1;
    end else if (toggle) begin
      count   <= '0;
      chop    <= ~chop;
      hold    <= 1'b1;
      acquire <= 1'b0;
    end else begin
      count <= count_next;
      if (count_next == COUNT_BITS'(HOLD_CYCLES))  hold    <= 1'b0;
      if (count_next == COUNT_BITS'(QUIET_CYCLES)) acquire <= 1'b1;
    end
  end

endmodule
