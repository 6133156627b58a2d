`timescale 1ns / 1ns
// Offset trim sequencer for cedcap. After reset is released, the analog part goes into
// calibration mode and is left 32 cycles to settle. Each bit, MSB first, is tried by resetting
// the sense and reference nodes for 4 cycles, releasing them for 32 and strobing the comparator,
// and it is kept when the sense node drifted down. The half-LSB trial current is on only while
// bits are tried, so the held code leaves a residue centred on zero.
module cal_sar (
    input  logic       clk,
    input  logic       rst,
    input  logic       cmp,
    output logic       cal,
    output logic       res,
    output logic       stb,
    output logic       half,
    output logic       done,
    output logic [7:0] code
);

  localparam int unsigned SETTLE_CYCLES = 32;
  localparam int unsigned RESET_CYCLES = 4;
  localparam int unsigned RELEASE_CYCLES = 32;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    RESET,
    RELEASE,
    STROBE,
    HOLD
  } state_t;

  state_t state;
  logic [5:0] count;
  logic [2:0] bit_index;
  logic [1:0] release_sync;
  logic rst_sync;

  // reset synchronizer
  always_ff @(posedge clk or posedge rst) begin
    if (rst) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end
  assign rst_sync = ~release_sync[1];

  always_ff @(posedge clk or posedge rst_sync) begin
    if (rst_sync) begin
      state <= IDLE;
      count <= '0;
      bit_index <= 3'd7;
      code <= 8'd128;
    end else begin
      case (state)
        IDLE: begin
          state <= SETTLE;
          count <= '0;
          code <= 8'd128;
        end

        SETTLE: begin
          if (count == 6'(SETTLE_CYCLES - 2)) begin
            state <= RESET;
            count <= '0;
            bit_index <= 3'd7;
            code <= 8'd128;
          end else begin
            count <= count + 6'd1;
          end
        end

        RESET: begin
          if (count == 6'(RESET_CYCLES - 1)) begin
            state <= RELEASE;
            count <= '0;
          end else begin
            count <= count + 6'd1;
          end
        end

        RELEASE: begin
          if (count == 6'(RELEASE_CYCLES - 1)) begin
            state <= STROBE;
            count <= '0;
          end else begin
            count <= count + 6'd1;
          end
        end

        // The comparator decides early in the strobe cycle and its latch holds the result.
        STROBE: begin
          code[bit_index] <= ~cmp;
          if (bit_index == 3'd0) begin
            state <= HOLD;
          end else begin
            code[bit_index-1] <= 1'b1;
            bit_index <= bit_index - 3'd1;
            state <= RESET;
          end
        end

        HOLD: state <= HOLD;

        default: state <= IDLE;
      endcase
    end
  end

  assign cal  = (state != IDLE) && (state != HOLD);
  assign half = cal;
  // Outside calibration the sense and reference nodes are held at VRST, so they never float.
  assign res  = (state == RESET) || !cal;
  assign stb  = (state == STROBE);
  assign done = (state == HOLD);

endmodule
