module dcc_cal #(
  parameter int SAMPLE_DELAY = 7
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [7:0] wait_count,
  input  logic [7:0] dither,
  input  logic       det_out,
  output logic [6:0] dcc_code,
  output logic       det_chop,
  output logic       det_strobe,
  output logic       done,
  output logic       range
);

  // det_out high means clk_p's high phase is too long, which a lower code shortens
  chop_search #(
    .WIDTH        (7),
    .SAMPLE_DELAY (SAMPLE_DELAY)
  ) u_search (
    .clk        (clk),
    .rst_n      (rst_n),
    .enable     (enable),
    .wait_count (wait_count),
    .dither     (dither),
    .cmp        (det_out),
    .code       (dcc_code),
    .chop       (det_chop),
    .strobe     (det_strobe),
    .done       (done),
    .range      (range)
  );

endmodule
