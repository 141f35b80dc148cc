module rtl_prbs_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        load = 1'b0;
  logic        prbs31 = 1'b0;
  logic [31:0] word;
  integer      count;
  integer      switch_at;
  integer      back_at;

  prbs dut (.clk(clk), .rst_n(rst_n), .load(load), .prbs31(prbs31), .word(word));

  always #250 clk = ~clk;

  // one word a load, with the polynomial changed at the loads after words switch_at and back_at
  initial begin
    if (!$value$plusargs("count=%d", count) || !$value$plusargs("switch_at=%d", switch_at) ||
        !$value$plusargs("back_at=%d", back_at))
      $fatal(1, "count, switch_at and back_at are needed");
    #1100 rst_n = 1'b1;
    for (int i = 0; i < count; i++) begin
      @(negedge clk);
      $display("word %h", word);
      if (i == switch_at || i == back_at)
        prbs31 = ~prbs31;
      load = 1'b1;
      @(negedge clk);
      load = 1'b0;
    end
    $finish;
  end

endmodule
