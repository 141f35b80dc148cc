module rtl_logic_tb;

  logic        clk2g = 1'b0;
  logic        rst_n = 1'b0;
  logic [31:0] word = '0;
  logic        word_clk;
  logic [7:0]  planes;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  logic [7:0]  reg_rdata;
  logic [6:0]  dcc_code;
  logic        det_chop;
  logic        det_strobe;
  logic        det_out = 1'b0;
  logic [5:0]  tail_code;
  logic        swing_chop;
  logic        swing_strobe;
  logic        swing_cmp = 1'b0;
  logic [4:0]  pre;
  logic [4:0]  post;
  logic [4:0]  main;
  logic        done;

  // comparator thresholds and offsets in code steps, latency in ps
  real dcc_target = 70.3;
  real dcc_offset = 2.5;
  real tail_target = 20.6;
  real tail_offset = -1.5;
  integer latency = 2000;
  integer cycles = 0;
  integer strobes = 0;

  gialt_logic dut (.*);

  always #250 clk2g = ~clk2g;

  integer duty_cycles = 0;
  integer swing_cycles = 0;

  always @(posedge clk2g) begin
    cycles <= cycles + 1;
    if (dut.step == 3'd1)
      duty_cycles <= duty_cycles + 1;
    if (dut.step == 3'd2)
      swing_cycles <= swing_cycles + 1;
  end

  // comparators as stated for the lane: chop swaps the sign of the input, not of the offset
  // user words launched on the rising edge of word_clk
  integer sent = 0;

  integer word_clk_rise = 0;
  integer capture_after_rise = 0;

  always @(posedge clk2g)
    if (dut.u_gearbox.load)
      capture_after_rise = $time - word_clk_rise;

  always @(posedge word_clk) begin
    word_clk_rise = $time;
    sent <= sent + 1;
    word <= #100 32'(sent) * 32'h9E3779B9;
  end

  real dcc_level;
  real tail_level;

  always @(posedge det_strobe) begin
    dcc_level = det_chop ? dcc_target - dcc_code : dcc_code - dcc_target;
    strobes = strobes + 1;
    det_out <= #(latency) dcc_level + dcc_offset > 0.0;
  end

  always @(posedge swing_strobe) begin
    tail_level = swing_chop ? tail_target - tail_code : tail_code - tail_target;
    swing_cmp <= #(latency) tail_level + tail_offset > 0.0;
  end

  task automatic write_reg(input logic [3:0] address, input logic [7:0] value);
    @(negedge clk2g);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = value;
    @(negedge clk2g);
    reg_we = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [7:0] value);
    @(negedge clk2g);
    reg_addr = address;
    #1 value = reg_rdata;
  endtask

  task automatic report;
    logic [7:0] value;
    read_reg(4'h6, value);
    $display("status = %0d", value);
    read_reg(4'h7, value);
    $display("flags = %0d", value);
    $display("dcc_code = %0d", dcc_code);
    $display("tail_code = %0d", tail_code);
    $display("pre = %0d", pre);
    $display("post = %0d", post);
    $display("main = %0d", main);
    read_reg(4'h3, value);
    $display("main_read = %0d", value);
    $display("cycles = %0d", cycles);
    $display("duty_cycles = %0d", duty_cycles);
    $display("swing_cycles = %0d", swing_cycles);
  endtask

  initial begin
    string mode;
    logic [7:0] value;
    if (!$value$plusargs("mode=%s", mode))
      mode = "train";
    void'($value$plusargs("dcc_target=%f", dcc_target));
    void'($value$plusargs("dcc_offset=%f", dcc_offset));
    void'($value$plusargs("tail_target=%f", tail_target));
    void'($value$plusargs("tail_offset=%f", tail_offset));

    #1100 rst_n = 1'b1;

    if (mode == "train") begin
      wait (done);
      report();
    end else if (mode == "taps") begin
      wait (done);
      write_reg(4'h1, 8'd5);
      $display("pre_5 = %0d %0d %0d", pre, post, main);
      read_reg(4'h7, value);
      $display("flags_after_pre_5 = %0d", value);
      write_reg(4'h1, 8'd4);
      $display("pre_4 = %0d %0d %0d", pre, post, main);
      write_reg(4'h7, 8'h1f);
      write_reg(4'h2, 8'd22);
      $display("post_22 = %0d %0d %0d", pre, post, main);
      write_reg(4'h0, 8'h0c);
      read_reg(4'h7, value);
      $display("flags_after_preset_3 = %0d", value);
      write_reg(4'h0, 8'h00);
      $display("preset_off = %0d %0d %0d", pre, post, main);
      write_reg(4'h0, 8'h08);
      $display("preset_18db = %0d %0d %0d", pre, post, main);
      write_reg(4'h0, 8'h04);
      $display("preset_1m = %0d %0d %0d", pre, post, main);
      write_reg(4'h1, 8'd0);
      write_reg(4'h2, 8'd22);
      $display("post_22_alone = %0d %0d %0d", pre, post, main);
      read_reg(4'h7, value);
      $display("flags_end = %0d", value);
    end else if (mode == "reset") begin
      logic [69:0] outputs;
      integer unknown;
      repeat (3) @(posedge clk2g);
      @(negedge clk2g);
      outputs = {word_clk, planes, reg_rdata, dcc_code, det_chop, det_strobe, tail_code, swing_chop,
                 swing_strobe, pre, post, main, done, 20'd0};
      unknown = 0;
      for (int i = 0; i < 70; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          unknown = unknown + 1;
      $display("unknown = %0d", unknown);
      $display("step = %0d", dut.step);
    end else if (mode == "word") begin
      wait (done);
      write_reg(4'h0, 8'h05);
      repeat (8) @(posedge word_clk);
      for (int k = 0; k < 64; k++) begin
        @(negedge clk2g);
        $display("plane %b %0d", planes, dut.u_gearbox.load);
      end
      $display("capture_after_rise = %0d", capture_after_rise);
    end else if (mode == "retrain") begin
      wait (done);
      dcc_target = 40.2;
      write_reg(4'h0, 8'h14);
      wait (!done);
      wait (done);
      report();
    end
    $finish;
  end

  initial begin
    #20ms $display("bench time-out");
    $finish;
  end

endmodule
