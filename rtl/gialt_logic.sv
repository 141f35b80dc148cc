module gialt_logic (
  input  logic        clk2g,
  input  logic        rst_n,

  input  logic [31:0] word,
  output logic        word_clk,
  output logic [7:0]  planes,

  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,

  output logic [6:0]  dcc_code,
  output logic        det_chop,
  output logic        det_strobe,
  input  logic        det_out,

  output logic [5:0]  tail_code,
  output logic        swing_chop,
  output logic        swing_strobe,
  input  logic        swing_cmp,

  output logic [4:0]  pre,
  output logic [4:0]  post,
  output logic [4:0]  main,
  output logic        done
);

  // strobe to decision in clk2g cycles; two of them go to the comparator's synchroniser,
  // which leaves the comparator 2.5 ns
  localparam int SAMPLE_DELAY = 7;

  logic        reset_n;
  logic        data_sel;
  logic        prbs31;
  logic        retrain;
  logic [7:0]  dcc_wait;
  logic [7:0]  swing_wait;
  logic [7:0]  dither;
  logic        duty_done;
  logic        swing_done;
  logic [2:0]  step;
  logic [3:0]  loop_flags;
  logic        dcc_enable;
  logic        dcc_done;
  logic        dcc_range;
  logic        swing_enable;
  logic        swing_cal_done;
  logic        swing_range;
  logic        sending;
  logic        load;
  logic [31:0] prbs_word;
  logic [31:0] source;

  reset_sync u_reset_sync (
    .clk     (clk2g),
    .rst_n   (rst_n),
    .reset_n (reset_n)
  );

  regs u_regs (
    .clk        (clk2g),
    .rst_n      (reset_n),
    .we         (reg_we),
    .addr       (reg_addr),
    .wdata      (reg_wdata),
    .rdata      (reg_rdata),
    .data_sel   (data_sel),
    .prbs31     (prbs31),
    .retrain    (retrain),
    .pre        (pre),
    .post       (post),
    .main       (main),
    .dcc_wait   (dcc_wait),
    .swing_wait (swing_wait),
    .dither     (dither),
    .dcc_code   (dcc_code),
    .tail_code  (tail_code),
    .done       (done),
    .duty_done  (duty_done),
    .swing_done (swing_done),
    .step       (step),
    .loop_flags (loop_flags)
  );

  seq #(.SAMPLE_DELAY(SAMPLE_DELAY)) u_seq (
    .clk          (clk2g),
    .rst_n        (reset_n),
    .retrain      (retrain),
    .dcc_wait     (dcc_wait),
    .swing_wait   (swing_wait),
    .dither       (dither),
    .dcc_enable   (dcc_enable),
    .dcc_done     (dcc_done),
    .dcc_range    (dcc_range),
    .swing_enable (swing_enable),
    .swing_done   (swing_cal_done),
    .swing_range  (swing_range),
    .step         (step),
    .duty_ok      (duty_done),
    .swing_ok     (swing_done),
    .sending      (sending),
    .loop_flags   (loop_flags)
  );

  dcc_cal #(.SAMPLE_DELAY(SAMPLE_DELAY)) u_dcc_cal (
    .clk        (clk2g),
    .rst_n      (reset_n),
    .enable     (dcc_enable),
    .wait_count (dcc_wait),
    .dither     (dither),
    .det_out    (det_out),
    .dcc_code   (dcc_code),
    .det_chop   (det_chop),
    .det_strobe (det_strobe),
    .done       (dcc_done),
    .range      (dcc_range)
  );

  swing_cal #(.SAMPLE_DELAY(SAMPLE_DELAY)) u_swing_cal (
    .clk          (clk2g),
    .rst_n        (reset_n),
    .enable       (swing_enable),
    .wait_count   (swing_wait),
    .dither       (dither),
    .swing_cmp    (swing_cmp),
    .tail_code    (tail_code),
    .swing_chop   (swing_chop),
    .swing_strobe (swing_strobe),
    .done         (swing_cal_done),
    .range        (swing_range)
  );

  // training sends PRBS-7, the data step sends what CTRL selects
  prbs u_prbs (
    .clk    (clk2g),
    .rst_n  (reset_n),
    .load   (load),
    .prbs31 (sending && prbs31),
    .word   (prbs_word)
  );

  assign source = sending && data_sel ? word : prbs_word;
  assign done = sending;

  gearbox u_gearbox (
    .clk      (clk2g),
    .rst_n    (reset_n),
    .word     (source),
    .load     (load),
    .word_clk (word_clk),
    .planes   (planes)
  );

endmodule
