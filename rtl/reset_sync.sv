module reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic reset_n
);

  logic stage;

  // asserted at once, released on the second clk edge after rst_n rises
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      stage <= 1'b1;
      reset_n <= stage;
    end
  end

endmodule
