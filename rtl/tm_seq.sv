// temper-millivolt power sequencer
//
// clk is the always-on RC oscillator, 0.8 to 1.2 MHz. The wake count is sized
// at the fastest clk, so the core gets longer than it needs at the slowest.

`timescale 1ns/1ps

module tm_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sample,
  input  logic [3:0] en_req,
  output logic       pd,
  output logic [3:0] en,
  output logic       ready
);

  // Wake count
  localparam int FASTEST_CLOCK_KHZ = 1200;
  localparam int SETTLING_NS = 50_000;
  localparam int SYNC_STAGES = 2;
  localparam int SETTLING_CYCLES = (SETTLING_NS * FASTEST_CLOCK_KHZ + 999_999) / 1_000_000;
  localparam int WAKE_MINIMUM = SETTLING_CYCLES + SYNC_STAGES;

  // Round the count up to a whole counter so that the terminal state is all ones
  // and the fastest clk keeps two cycles of margin (64 against 62).
  localparam int COUNT_WIDTH = $clog2(WAKE_MINIMUM);
  localparam logic [COUNT_WIDTH-1:0] TERMINAL = '1;

  typedef enum logic [1:0] {OFF, WAKE, RUN, STOP} state_t;

  logic [1:0] reset_sync;
  logic reset_n;
  logic [SYNC_STAGES-1:0] sample_sync;
  logic [SYNC_STAGES-1:0][3:0] request_sync;
  logic sampling;
  logic [3:0] request;
  state_t state;
  logic [COUNT_WIDTH-1:0] count;

  // Release reset on a clk edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Synchronise sample and the enable request
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sample_sync <= '0;
      request_sync <= '0;
    end else begin
      sample_sync <= {sample_sync[SYNC_STAGES-2:0], sample};
      request_sync <= {request_sync[SYNC_STAGES-2:0], en_req};
    end

  assign sampling = sample_sync[SYNC_STAGES-1];
  assign request = request_sync[SYNC_STAGES-1];

  // Sequence the core
  // The enables are taken once, when the wake starts, because ready only
  // vouches for outputs that settled from the pd release.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= OFF;
      count <= '0;
      pd <= 1'b1;
      en <= '0;
      ready <= 1'b0;
    end else begin
      case (state)
        OFF:
          if (sampling) begin
            state <= WAKE;
            count <= '0;
            pd <= 1'b0;
            en <= request;
          end
        WAKE:
          if (!sampling) begin
            state <= STOP;
            en <= '0;
          end else if (count == TERMINAL) begin
            state <= RUN;
            ready <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        RUN:
          if (!sampling) begin
            state <= STOP;
            en <= '0;
            ready <= 1'b0;
          end
        STOP: begin
          state <= OFF;
          pd <= 1'b1;
        end
      endcase
    end

endmodule
