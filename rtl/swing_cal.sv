module swing_cal #(
  parameter int SAMPLE_DELAY = 7
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [7:0] wait_count,
  input  logic [7:0] dither,
  input  logic       swing_cmp,
  output logic [5:0] tail_code,
  output logic       swing_chop,
  output logic       swing_strobe,
  output logic       done,
  output logic       range
);

  // swing_cmp high means the replica's level is over the target, which a lower code reduces
  chop_search #(
    .WIDTH        (6),
    .SAMPLE_DELAY (SAMPLE_DELAY)
  ) u_search (
    .clk        (clk),
    .rst_n      (rst_n),
    .enable     (enable),
    .wait_count (wait_count),
    .dither     (dither),
    .cmp        (swing_cmp),
    .code       (tail_code),
    .chop       (swing_chop),
    .strobe     (swing_strobe),
    .done       (done),
    .range      (range)
  );

endmodule
