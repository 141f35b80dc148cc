module prbs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic        prbs31,
  output logic [31:0] word
);

  // word bit i is x[n+i] of x[n] = x[n-6] ^ x[n-7] (PRBS-7) or x[n-28] ^ x[n-31] (PRBS-31),
  // so the top bits of a word are the register that makes the next one
  function automatic logic [31:0] next_word(input logic [31:0] current, input logic long);
    logic [63:0] bits;
    int tap;
    int length;
    tap = long ? 28 : 6;
    length = long ? 31 : 7;
    bits = {32'd0, current};
    for (int i = 32; i < 64; i++)
      bits[i] = bits[i - tap] ^ bits[i - length];
    return bits[63:32];
  endfunction

  // an all-ones register is the seed, as in gialt.prbs
  localparam logic [31:0] SEED = '1;
  localparam logic [31:0] FIRST_PRBS7 = next_word(SEED, 1'b0);
  localparam logic [31:0] FIRST_PRBS31 = next_word(SEED, 1'b1);

  logic long_mode;

  // a change of polynomial restarts from the seed at the next word
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      long_mode <= 1'b0;
      word <= FIRST_PRBS7;
    end else if (load) begin
      long_mode <= prbs31;
      if (prbs31 != long_mode)
        word <= prbs31 ? FIRST_PRBS31 : FIRST_PRBS7;
      else
        word <= next_word(word, long_mode);
    end
  end

endmodule
