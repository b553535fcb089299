// Cancellation logic that turns Hebquill's two bitstreams into one output word a clock.
module hebquill_dsp (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               test,
  input  logic               y1,
  input  logic        [3:0]  y2,
  // 13 fraction bits keep rounding more than 20 dB under the -80 dBFS idle floor in band, and
  // 5 integer bits hold the largest possible tap sum (8.3 FS), so no word can wrap.
  output logic signed [17:0] dout,
  output logic               y1_raw,
  output logic        [3:0]  y2_raw
);

  `include "hebquill_dsp_taps.svh"

  localparam int SUM_WIDTH = 22;        // largest tap sum is 1.1e6 units
  localparam int ROUNDING_SHIFT = 4;
  localparam logic signed [SUM_WIDTH-1:0] HALF_STEP = 1 <<< (ROUNDING_SHIFT - 1);

  // LEVEL HISTORY
  // Levels rather than bits are shifted along, so that reset leaves an empty history of zeros.
  logic signed [1:0] stage1_level [5];  // +-1
  logic signed [2:0] stage2_level [5];  // half steps of DAC2, -2 to 2

  function automatic logic signed [2:0] thermometer_level(input logic [3:0] bits);
    logic [2:0] ones;
    ones = {2'b00, bits[3]} + {2'b00, bits[2]} + {2'b00, bits[1]} + {2'b00, bits[0]};
    return $signed(ones - 3'd2);
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < 5; k++) begin
        stage1_level[k] <= '0;
        stage2_level[k] <= '0;
      end
    end else begin
      stage1_level[0] <= y1 ? 2'sd1 : -2'sd1;
      stage2_level[0] <= thermometer_level(y2);
      for (int k = 1; k < 5; k++) begin
        stage1_level[k] <= stage1_level[k - 1];
        stage2_level[k] <= stage2_level[k - 1];
      end
    end
  end

  // CANCELLATION
  // Each tap's two terms are summed into one operand, so that synthesis folds them into a table of
  // ten constants and the adder tree takes five operands instead of ten.
  function automatic logic signed [SUM_WIDTH-1:0] tap_sum(input logic signed [1:0] level1,
                                                         input logic signed [2:0] level2,
                                                         input logic signed [SUM_WIDTH-1:0] tap1,
                                                         input logic signed [SUM_WIDTH-1:0] tap2);
    logic signed [SUM_WIDTH-1:0] part1;
    case (level1)
      2'sd1:   part1 = tap1;
      -2'sd1:  part1 = -tap1;
      default: part1 = '0;
    endcase
    case (level2)
      3'sd2:   return part1 + (tap2 <<< 1);
      3'sd1:   return part1 + tap2;
      -3'sd1:  return part1 - tap2;
      -3'sd2:  return part1 - (tap2 <<< 1);
      default: return part1;
    endcase
  endfunction

  logic signed [SUM_WIDTH-1:0] total;
  logic signed [SUM_WIDTH-1:0] rounded;

  always_comb begin
    total = tap_sum(stage1_level[0], stage2_level[0], H1_TAP_0, H2_TAP_0)
          + tap_sum(stage1_level[1], stage2_level[1], H1_TAP_1, H2_TAP_1)
          + tap_sum(stage1_level[2], stage2_level[2], H1_TAP_2, H2_TAP_2)
          + tap_sum(stage1_level[3], stage2_level[3], H1_TAP_3, H2_TAP_3)
          + tap_sum(stage1_level[4], stage2_level[4], H1_TAP_4, H2_TAP_4)
          - IDLE_OFFSET;
    rounded = (total + HALF_STEP) >>> ROUNDING_SHIFT;
  end

  // OUTPUTS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout <= '0;
      y1_raw <= 1'b0;
      y2_raw <= 4'b0000;
    end else begin
      dout <= rounded[17:0];
      y1_raw <= test & y1;
      y2_raw <= test ? y2 : 4'b0000;
    end
  end

endmodule
