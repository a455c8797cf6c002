module enable_seq (
  input  logic rst_n,
  input  logic enable,
  output logic seq_rst_n,
  output logic wake
);

  // enable low resets the sequence and the divider at once, and settle_ctrl's reset
  // synchroniser releases its rise as it does the release of rst_n
  assign seq_rst_n = rst_n && enable;

  // wake flag: a start after a rise of enable is a wake, one after a release of rst_n is not.
  // enable clocks the flag, so that the order of the two is kept without clk and a glitch
  // too short for clk still counts. settle_ctrl reads it on the start edge, the third edge
  // of clk after enable rose
  always_ff @(posedge enable or negedge rst_n) begin
    if (!rst_n) wake <= 1'b0;
    else        wake <= 1'b1;
  end

endmodule
