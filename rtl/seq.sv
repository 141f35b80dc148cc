module seq #(
  parameter int SAMPLE_DELAY = 7
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       retrain,
  input  logic [7:0] dcc_wait,
  input  logic [7:0] swing_wait,
  input  logic [7:0] dither,

  output logic       dcc_enable,
  input  logic       dcc_done,
  input  logic       dcc_range,
  output logic       swing_enable,
  input  logic       swing_done,
  input  logic       swing_range,

  output logic [2:0] step,
  output logic       duty_ok,
  output logic       swing_ok,
  output logic       sending,
  output logic [3:0] loop_flags
);

  localparam logic [2:0] STEP_RESET = 3'd0;
  localparam logic [2:0] STEP_DUTY = 3'd1;
  localparam logic [2:0] STEP_SWING = 3'd2;
  localparam logic [2:0] STEP_DATA = 3'd3;

  localparam int DCC_BITS = 7;
  localparam int TAIL_BITS = 6;

  localparam int FLAG_DCC_TIMEOUT = 0;
  localparam int FLAG_DCC_RANGE = 1;
  localparam int FLAG_SWING_TIMEOUT = 2;
  localparam int FLAG_SWING_RANGE = 3;

  logic [8:0]  slot_timer;
  logic [10:0] slots_left;
  logic [8:0]  dcc_slot;
  logic [8:0]  swing_slot;
  logic [10:0] dcc_slots;
  logic [10:0] swing_slots;
  logic [8:0]  dither_count;
  logic        expired;

  // a slot is one comparison, wait plus SAMPLE_DELAY cycles. a legal search is 2 (bits + dither)
  // slots and bits + 2 cycles more, so 4 (bits + dither + 1) slots are at least twice it
  assign dither_count = dither == 8'd0 ? 9'd1 : {1'b0, dither};
  assign dcc_slot = (dcc_wait == 8'd0 ? 9'd1 : {1'b0, dcc_wait}) + 9'(SAMPLE_DELAY);
  assign swing_slot = (swing_wait == 8'd0 ? 9'd1 : {1'b0, swing_wait}) + 9'(SAMPLE_DELAY);
  assign dcc_slots = {dither_count + 9'(DCC_BITS + 1), 2'b00};
  assign swing_slots = {dither_count + 9'(TAIL_BITS + 1), 2'b00};
  assign expired = slot_timer == '0 && slots_left == '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= STEP_RESET;
      dcc_enable <= 1'b0;
      swing_enable <= 1'b0;
      duty_ok <= 1'b0;
      swing_ok <= 1'b0;
      loop_flags <= '0;
      slot_timer <= '0;
      slots_left <= '0;
    end else begin
      loop_flags <= '0;

      // time-out count
      if (slot_timer != '0)
        slot_timer <= slot_timer - 9'd1;
      else if (slots_left != '0) begin
        slots_left <= slots_left - 11'd1;
        slot_timer <= step == STEP_DUTY ? dcc_slot - 9'd1 : swing_slot - 9'd1;
      end

      if (retrain) begin
        step <= STEP_RESET;
        dcc_enable <= 1'b0;
        swing_enable <= 1'b0;
        duty_ok <= 1'b0;
        swing_ok <= 1'b0;
      end else begin
        case (step)

          STEP_RESET: begin
            step <= STEP_DUTY;
            dcc_enable <= 1'b1;
            slot_timer <= dcc_slot - 9'd1;
            slots_left <= dcc_slots - 11'd1;
          end

          // duty loop, then the swing loop whether it succeeded or not
          STEP_DUTY: begin
            if (dcc_done || expired) begin
              duty_ok <= dcc_done;
              loop_flags[FLAG_DCC_TIMEOUT] <= !dcc_done;
              loop_flags[FLAG_DCC_RANGE] <= !dcc_done && dcc_range;
              dcc_enable <= 1'b0;
              swing_enable <= 1'b1;
              slot_timer <= swing_slot - 9'd1;
              slots_left <= swing_slots - 11'd1;
              step <= STEP_SWING;
            end
          end

          STEP_SWING: begin
            if (swing_done || expired) begin
              swing_ok <= swing_done;
              loop_flags[FLAG_SWING_TIMEOUT] <= !swing_done;
              loop_flags[FLAG_SWING_RANGE] <= !swing_done && swing_range;
              swing_enable <= 1'b0;
              step <= STEP_DATA;
            end
          end

          default: ;
        endcase
      end
    end
  end

  assign sending = step == STEP_DATA;

endmodule
