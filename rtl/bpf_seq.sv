// =============================================================================
// bpf_seq.sv : wake-up sequencer of the bpf265 filter
// =============================================================================

`timescale 1ns / 1ps

module bpf_seq #(
  parameter int BIAS_CYCLES = 6,   // bias start-up, 60 ns at 100 MHz
  parameter int CELL_CYCLES = 8,   // tails, loads and CMFB, 80 ns
  parameter int FREE_CYCLES = 2    // ready FREE_CYCLES - 1 = 1 cycle after the clamps open
) (
  input  logic clk,
  input  logic pd,
  output logic en_bias,
  output logic en_cells,
  output logic hold,
  output logic ready
);

  // ---------------------------------------------------------------------------
  // Release synchroniser
  // ---------------------------------------------------------------------------

  // pd clears every flop at once, so power-down needs no clock.
  logic [1:0] sync;

  always_ff @(posedge clk or posedge pd)
    if (pd) sync <= '0;
    else    sync <= {sync[0], 1'b1};

  wire released = sync[1];

  // ---------------------------------------------------------------------------
  // Phase counter
  // ---------------------------------------------------------------------------

  typedef enum logic [1:0] {OFF, BIAS, CELLS, RUN} phase_t;

  localparam int COUNT_WIDTH = 4;

  phase_t                 phase;
  logic [COUNT_WIDTH-1:0] count;

  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      phase <= OFF;
      count <= '0;
    end else begin
      case (phase)
        OFF:
          if (released) begin
            phase <= BIAS;
            count <= COUNT_WIDTH'(BIAS_CYCLES - 1);
          end
        BIAS:
          if (count == 0) begin
            phase <= CELLS;
            count <= COUNT_WIDTH'(CELL_CYCLES - 1);
          end else
            count <= count - 1'b1;
        CELLS:
          if (count == 0) begin
            phase <= RUN;
            count <= COUNT_WIDTH'(FREE_CYCLES - 1);
          end else
            count <= count - 1'b1;
        RUN:
          if (count != 0)
            count <= count - 1'b1;
        default: begin
          phase <= OFF;
          count <= '0;
        end
      endcase
    end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------

  // Registered decode, so no enable glitches between phases.
  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      en_bias  <= 1'b0;
      en_cells <= 1'b0;
      hold     <= 1'b1;
      ready    <= 1'b0;
    end else begin
      en_bias  <= phase != OFF;
      en_cells <= phase == CELLS || phase == RUN;
      hold     <= phase != RUN;
      ready    <= phase == RUN && count == 0;
    end

endmodule
