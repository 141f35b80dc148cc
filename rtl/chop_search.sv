module chop_search #(
  parameter int WIDTH = 7,
  parameter int SAMPLE_DELAY = 7
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             enable,
  input  logic [7:0]       wait_count,
  input  logic [7:0]       dither,
  input  logic             cmp,
  output logic [WIDTH-1:0] code,
  output logic             chop,
  output logic             strobe,
  output logic             done,
  output logic             range
);

  localparam logic [WIDTH-1:0] TOP = '1;
  localparam logic [WIDTH-1:0] MIDDLE = WIDTH'(1) << (WIDTH - 1);
  localparam int INDEX_BITS = $clog2(WIDTH);
  localparam int SUM_BITS = WIDTH + 9;

  typedef enum logic [2:0] {IDLE, SETTLE, SAMPLE, DIVIDE, FINISHED, END_CODE} state_t;

  state_t                state;
  logic [7:0]            timer;
  logic [7:0]            settle;
  logic [7:0]            count;
  logic [7:0]            remaining;
  logic                  dithering;
  logic [INDEX_BITS-1:0] index;
  logic [SUM_BITS-1:0]   sum;
  logic [SUM_BITS-1:0]   divisor;
  logic [WIDTH-2:0]      quotient;
  logic                  cmp_meta;
  logic                  cmp_sync;
  logic                  high;
  logic [WIDTH-1:0]      trial;
  logic                  fits;

  // the comparator can resolve late near its threshold, so it passes two flops first
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_meta <= 1'b0;
      cmp_sync <= 1'b0;
    end else begin
      cmp_meta <= cmp;
      cmp_sync <= cmp_meta;
    end
  end

  // chop swaps the comparator's inputs, so its bit is turned back here
  assign high = cmp_sync ^ chop;
  assign settle = wait_count == 8'd0 ? 8'd1 : wait_count;
  assign fits = sum >= divisor;

  // successive approximation: keep the trial bit unless the code is high
  always_comb begin
    trial = code;
    if (high)
      trial[index] = 1'b0;
    if (index != '0)
      trial[index - 1'b1] = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
      count <= '0;
      remaining <= '0;
      dithering <= 1'b0;
      index <= '0;
      sum <= '0;
      divisor <= '0;
      quotient <= '0;
      code <= MIDDLE;
      chop <= 1'b0;
      strobe <= 1'b0;
    end else if (!enable) begin
      state <= IDLE;
      strobe <= 1'b0;
    end else begin
      case (state)

        // first chop state; sum starts at count so that the final division rounds
        IDLE: begin
          count <= dither == 8'd0 ? 8'd1 : dither;
          sum <= SUM_BITS'(dither == 8'd0 ? 8'd1 : dither);
          chop <= 1'b0;
          code <= MIDDLE;
          index <= INDEX_BITS'(WIDTH - 1);
          dithering <= 1'b0;
          timer <= settle - 8'd1;
          state <= SETTLE;
        end

        // wait after the code change, then strobe
        SETTLE: begin
          if (timer == 8'd0) begin
            strobe <= 1'b1;
            timer <= 8'(SAMPLE_DELAY - 1);
            state <= SAMPLE;
          end else
            timer <= timer - 8'd1;
        end

        SAMPLE: begin
          strobe <= 1'b0;
          if (timer != 8'd0)
            timer <= timer - 8'd1;
          else begin
            timer <= settle - 8'd1;
            state <= SETTLE;

            if (!dithering) begin
              code <= trial;
              if (index == '0) begin
                dithering <= 1'b1;
                remaining <= count;
              end else
                index <= index - 1'b1;
            end else begin
              sum <= sum + SUM_BITS'(code);
              remaining <= remaining - 8'd1;

              // a code pushed past either end is out of reach
              if ((high && code == '0) || (!high && code == TOP))
                state <= END_CODE;
              else if (remaining == 8'd1 && !chop) begin
                chop <= 1'b1;
                code <= MIDDLE;
                index <= INDEX_BITS'(WIDTH - 1);
                dithering <= 1'b0;
              end else if (remaining == 8'd1) begin
                divisor <= SUM_BITS'({count, 1'b0}) << (WIDTH - 1);
                index <= INDEX_BITS'(WIDTH - 1);
                state <= DIVIDE;
              end else
                code <= high ? code - 1'b1 : code + 1'b1;
            end
          end
        end

        // restoring division of the summed codes by twice the count, one bit a cycle
        DIVIDE: begin
          if (fits)
            sum <= sum - divisor;
          quotient <= {quotient[WIDTH-3:0], fits};
          divisor <= divisor >> 1;
          if (index == '0) begin
            code <= {quotient, fits};
            state <= FINISHED;
          end else
            index <= index - 1'b1;
        end

        default: ;
      endcase
    end
  end

  assign done = state == FINISHED;
  assign range = state == END_CODE;

endmodule
