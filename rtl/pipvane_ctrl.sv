module pipvane_ctrl #(
  // equal to settle_ctrl's default, which the model bench reads as W
  parameter int unsigned WAIT_CYCLES   = 1 << 12,
  parameter int unsigned HOLD_CYCLES   = 3,
  parameter int unsigned SETTLE_CYCLES = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       resettle,
  input  logic [1:0] settle_sel,
  input  logic       chop_en,
  input  logic       chop_sel,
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

  // these flops and chop_div take rst_n without a synchroniser. mode_meta samples an
  // asynchronous input anyway, and run stays low until the window ends, so a release near
  // an edge is harmless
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

  settle_ctrl #(
    .WAIT_CYCLES(WAIT_CYCLES)
  ) settle (
    .clk        (clk),
    .rst_n      (rst_n),
    .resettle   (restart),
    .settle_sel (settle_sel),
    .fast_settle(fast_settle),
    .ready      (ready)
  );

  chop_div #(
    .HOLD_CYCLES  (HOLD_CYCLES),
    .SETTLE_CYCLES(SETTLE_CYCLES)
  ) divider (
    .clk     (clk),
    .rst_n   (rst_n),
    .run     (run),
    .chop_sel(mode[0]),
    .chop    (chop),
    .hold    (hold),
    .acquire (acquire)
  );

endmodule
