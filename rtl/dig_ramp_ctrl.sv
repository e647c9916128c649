// ---------------------------------------------------------------- dig_ramp_ctrl.sv
// Dig-Ramp conversion control
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module dig_ramp_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [1:0] sel,
    input  logic       cmp,
    output logic [8:0] code,
    output logic       ready,
    output logic       overflow,
    output logic       underflow,
    output logic [3:0] en,
    output logic       track,
    output logic       reset,
    output logic       cmp_live
);

  localparam int TRACK_CLOCKS = 32;
  localparam int HOLD_CLOCKS  = 5;
  localparam int LATENCY      = 2;
  localparam int LAST_COUNT   = 511 + LATENCY;
  localparam int FRAME_CLOCKS = 1000;

  typedef enum logic [2:0] {
    IDLE,
    TRACK,
    HOLD,
    CONVERT,
    DONE
  } phase_t;

  phase_t     phase;
  logic [1:0] cmp_sync;
  logic [9:0] count;
  logic [9:0] frame;

  logic       rearmed;

  wire tripped     = !cmp_sync[1];
  wire frame_ended = frame == 10'(FRAME_CLOCKS - 1);
  wire begin_frame = phase == IDLE && start && (frame_ended || rearmed);

  // ---------------------------------------------------------------- comparator synchroniser

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cmp_sync <= 2'b11;
    else        cmp_sync <= {cmp_sync[0], cmp};
  end

  // ---------------------------------------------------------------- conversion rate

  // Counts clocks from the start of the last track phase and rests at its
  // end value, so that a held start repeats every FRAME_CLOCKS clocks. A
  // start that was low since the last conversion began starts at once.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)              frame <= 10'(FRAME_CLOCKS - 1);
    else if (begin_frame)    frame <= '0;
    else if (!frame_ended)   frame <= frame + 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)              rearmed <= 1'b1;
    else if (begin_frame)    rearmed <= 1'b0;
    else if (!start)         rearmed <= 1'b1;
  end

  // ---------------------------------------------------------------- phases

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= IDLE;
      count     <= '0;
      code      <= '0;
      ready     <= 1'b0;
      overflow  <= 1'b0;
      underflow <= 1'b0;
      en        <= '0;
      track     <= 1'b0;
      reset     <= 1'b1;
      cmp_live  <= 1'b0;
    end else begin
      case (phase)
        IDLE: begin
          if (begin_frame) begin
            phase     <= TRACK;
            count     <= '0;
            code      <= '0;
            ready     <= 1'b0;
            overflow  <= 1'b0;
            underflow <= 1'b0;
            en        <= 4'b0001 << sel;
            track     <= 1'b1;
          end
        end

        TRACK: begin
          if (count == 10'(TRACK_CLOCKS - 1)) begin
            phase <= HOLD;
            count <= '0;
            track <= 1'b0;
          end else begin
            count <= count + 1'b1;
          end
        end

        // The mux stays on through the first hold clock, so the track switch
        // opens onto a driven input. The comparator is released one clock
        // after the hold edge, and the underflow sample is taken only once
        // its live output has had two clocks to settle and has passed the
        // synchroniser, so it never reads the clamped state.
        HOLD: begin
          if (count == 0) begin
            en      <= '0;
            cmp_live <= 1'b1;
          end

          if (count == 10'(HOLD_CLOCKS - 1)) begin
            count <= '0;
            if (tripped) begin
              phase     <= DONE;
              ready     <= 1'b1;
              underflow <= 1'b1;
            end else begin
              phase <= CONVERT;
              reset <= 1'b0;
            end
          end else begin
            count <= count + 1'b1;
          end
        end

        CONVERT: begin
          if (tripped) begin
            phase <= DONE;
            reset <= 1'b1;
            ready <= 1'b1;
            code  <= count >= 10'(LATENCY) ? 9'(count - 10'(LATENCY)) : '0;
          end else if (count == 10'(LAST_COUNT)) begin
            phase    <= DONE;
            reset    <= 1'b1;
            ready    <= 1'b1;
            overflow <= 1'b1;
            code     <= 9'd511;
          end else begin
            count <= count + 1'b1;
          end
        end

        DONE: begin
          phase   <= IDLE;
          count   <= '0;
          cmp_live <= 1'b0;
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
