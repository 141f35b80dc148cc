module regs
  import presets_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,

  input  logic       we,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,

  output logic       data_sel,
  output logic       prbs31,
  output logic       retrain,
  output logic [4:0] pre,
  output logic [4:0] post,
  output logic [4:0] main,
  output logic [7:0] dcc_wait,
  output logic [7:0] swing_wait,
  output logic [7:0] dither,

  input  logic [6:0] dcc_code,
  input  logic [5:0] tail_code,
  input  logic       done,
  input  logic       duty_done,
  input  logic       swing_done,
  input  logic [2:0] step,
  input  logic [3:0] loop_flags
);

  localparam logic [3:0] ADDR_CTRL = 4'h0;
  localparam logic [3:0] ADDR_PRE = 4'h1;
  localparam logic [3:0] ADDR_POST = 4'h2;
  localparam logic [3:0] ADDR_MAIN = 4'h3;
  localparam logic [3:0] ADDR_DCC_CODE = 4'h4;
  localparam logic [3:0] ADDR_TAIL_CODE = 4'h5;
  localparam logic [3:0] ADDR_STATUS = 4'h6;
  localparam logic [3:0] ADDR_FLAGS = 4'h7;
  localparam logic [3:0] ADDR_DCC_WAIT = 4'h8;
  localparam logic [3:0] ADDR_SWING_WAIT = 4'h9;
  localparam logic [3:0] ADDR_DITHER = 4'hA;

  // main drives the lane's main0 to main4 as they are, the code of the main tap's units beyond its 42
  // fixed ones; MAIN reads the tap's whole unit count
  localparam int MAIN_FIXED = 42;
  localparam int TAP_LIMIT = 22;

  localparam logic [1:0] PRESET_OFF = 2'd0;
  localparam logic [1:0] PRESET_1M = 2'd1;
  localparam logic [1:0] PRESET_18DB = 2'd2;

  logic [1:0] preset;
  logic [1:0] requested;
  logic [4:0] flags;
  logic [4:0] preset_pre;
  logic [4:0] preset_post;
  logic [5:0] pre_sum;
  logic [5:0] post_sum;
  logic       write_ctrl;
  logic       write_pre;
  logic       write_post;
  logic       illegal;
  logic [4:0] events;

  // taps of the requested preset
  assign requested = wdata[3:2];

  always_comb begin
    case (requested)
      PRESET_OFF:  begin preset_pre = PRE_OFF;  preset_post = POST_OFF;  end
      PRESET_1M:   begin preset_pre = PRE_1M;   preset_post = POST_1M;   end
      PRESET_18DB: begin preset_pre = PRE_18DB; preset_post = POST_18DB; end
      default:     begin preset_pre = pre;      preset_post = post;      end
    endcase
  end

  // write checks
  assign pre_sum = {1'b0, wdata[4:0]} + {1'b0, post};
  assign post_sum = {1'b0, pre} + {1'b0, wdata[4:0]};
  assign write_ctrl = we && addr == ADDR_CTRL && requested != 2'd3;
  assign write_pre = we && addr == ADDR_PRE && pre_sum <= 6'(TAP_LIMIT);
  assign write_post = we && addr == ADDR_POST && post_sum <= 6'(TAP_LIMIT);
  assign illegal = we && ((addr == ADDR_CTRL && !write_ctrl) ||
                          (addr == ADDR_PRE && !write_pre) ||
                          (addr == ADDR_POST && !write_post));

  // control and taps
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data_sel <= 1'b0;
      prbs31 <= 1'b0;
      preset <= PRESET_1M;
      retrain <= 1'b0;
      pre <= PRE_1M;
      post <= POST_1M;
      main <= 5'(TAP_LIMIT) - PRE_1M - POST_1M;
    end else begin
      retrain <= write_ctrl && wdata[4];
      if (write_ctrl) begin
        data_sel <= wdata[0];
        prbs31 <= wdata[1];
        preset <= requested;
        pre <= preset_pre;
        post <= preset_post;
        main <= 5'(TAP_LIMIT) - preset_pre - preset_post;
      end
      if (write_pre) begin
        pre <= wdata[4:0];
        main <= 5'(TAP_LIMIT) - wdata[4:0] - post;
      end
      if (write_post) begin
        post <= wdata[4:0];
        main <= 5'(TAP_LIMIT) - pre - wdata[4:0];
      end
    end
  end

  // loop settings
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dcc_wait <= 8'd64;
      swing_wait <= 8'd32;
      dither <= 8'd8;
    end else if (we) begin
      case (addr)
        ADDR_DCC_WAIT:   dcc_wait <= wdata;
        ADDR_SWING_WAIT: swing_wait <= wdata;
        ADDR_DITHER:     dither <= wdata;
        default: ;
      endcase
    end
  end

  // flags, a new event wins over a clear in the same cycle
  assign events = {loop_flags, illegal};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      flags <= '0;
    else if (we && addr == ADDR_FLAGS)
      flags <= (flags & ~wdata[4:0]) | events;
    else
      flags <= flags | events;
  end

  // read back
  always_comb begin
    case (addr)
      ADDR_CTRL:       rdata = {4'd0, preset, prbs31, data_sel};
      ADDR_PRE:        rdata = {3'd0, pre};
      ADDR_POST:       rdata = {3'd0, post};
      ADDR_MAIN:       rdata = 8'(MAIN_FIXED) + {3'd0, main};
      ADDR_DCC_CODE:   rdata = {1'b0, dcc_code};
      ADDR_TAIL_CODE:  rdata = {2'd0, tail_code};
      ADDR_STATUS:     rdata = {2'd0, step, swing_done, duty_done, done};
      ADDR_FLAGS:      rdata = {3'd0, flags};
      ADDR_DCC_WAIT:   rdata = dcc_wait;
      ADDR_SWING_WAIT: rdata = swing_wait;
      ADDR_DITHER:     rdata = dither;
      default:         rdata = 8'd0;
    endcase
  end

endmodule
