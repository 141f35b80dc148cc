module gearbox (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [31:0] word,
  output logic        load,
  output logic        word_clk,
  output logic [7:0]  planes
);

  logic [1:0]  slot;
  logic [23:0] rest;

  // load generator, one clk cycle in four
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slot <= 2'd0;
      load <= 1'b0;
      word_clk <= 1'b0;
    end else begin
      slot <= slot + 2'd1;
      load <= slot == 2'd2;
      word_clk <= slot == 2'd1 || slot == 2'd2;
    end
  end

  // word bit 0 leaves first: plane j of the k-th cycle after a load holds bit 8k+j
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      planes <= '0;
      rest <= '0;
    end else if (load) begin
      planes <= word[7:0];
      rest <= word[31:8];
    end else begin
      planes <= rest[7:0];
      rest <= {8'd0, rest[23:8]};
    end
  end

endmodule
