module pipvane_ctrl #(
  // equal to settle_ctrl's default, which the model bench reads as W
  parameter int unsigned WAIT_CYCLES      = 1 << 12,
  parameter int unsigned WAKE_WAIT_CYCLES = 64,
  parameter int unsigned HOLD_CYCLES      = 3,
  parameter int unsigned SETTLE_CYCLES    = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       resettle,
  input  logic [1:0] settle_sel,
  input  logic       chop_en,
  input  logic       chop_sel,
  input  logic       enable,
  output logic       fast_settle,
  output logic       ready,
  output logic       chop,
  output logic       hold,
  output logic       acquire
);

  // mode synchroniser and change detector, {chop_en, chop_sel}
  logic [1:0] mode_meta;
  logic [1:0] mode_sync;
  logic [1:0] mode;
  logic       mode_change;
  logic       restart;
  logic       run;

  // power-down
  logic       seq_rst_n;
  logic       wake;
  logic       divider_chop;
  logic       divider_hold;
  logic       divider_acquire;

  // these flops and chop_div take rst_n without a synchroniser, and chop_div takes the
  // release of enable the same way. mode_meta samples an asynchronous input anyway, and run
  // stays low until the window ends, so a release near an edge is harmless. the mode flops
  // keep running while enable is low, so a wake sees a mode change only if there was one
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode_meta <= 2'b00;
      mode_sync <= 2'b00;
      mode      <= 2'b00;
    end else begin
      mode_meta <= {chop_en, chop_sel};
      mode_sync <= mode_meta;
      mode      <= mode_sync;
    end
  end

  assign mode_change = mode_sync != mode;
  assign restart     = resettle || mode_change;

  // the divider stops on the edge that raises fast_settle, not one cycle after it
  assign run = mode[1] && !fast_settle && !restart;

  enable_seq power (
    .rst_n    (rst_n),
    .enable   (enable),
    .seq_rst_n(seq_rst_n),
    .wake     (wake)
  );

  settle_ctrl #(
    .WAIT_CYCLES     (WAIT_CYCLES),
    .WAKE_WAIT_CYCLES(WAKE_WAIT_CYCLES)
  ) settle (
    .clk        (clk),
    .rst_n      (seq_rst_n),
    .resettle   (restart),
    .settle_sel (settle_sel),
    .wake       (wake),
    .fast_settle(fast_settle),
    .ready      (ready)
  );

  chop_div #(
    .HOLD_CYCLES  (HOLD_CYCLES),
    .SETTLE_CYCLES(SETTLE_CYCLES)
  ) divider (
    .clk     (clk),
    .rst_n   (seq_rst_n),
    .run     (run),
    .chop_sel(mode[0]),
    .chop    (divider_chop),
    .hold    (divider_hold),
    .acquire (divider_acquire)
  );

  // power-down state. enable reaches these gates ahead of the divider's reset, so the
  // forced levels come first, and when enable rises the divider sits at its idle levels
  assign chop    = divider_chop && enable;
  assign hold    = divider_hold || !enable;
  assign acquire = divider_acquire && enable;

endmodule
