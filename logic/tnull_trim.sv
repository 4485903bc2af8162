`timescale 1ns/1ps

// Temperature-null trim search

module tnull_trim #(
  parameter int GATE_PERIODS = 4400,
  parameter int FINAL_GATE_PERIODS = 8800,
  parameter int SETTLE_PERIODS = 1000,
  parameter int SAMPLE_PERIODS = 2,
  parameter int READ_PERIODS = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [23:0] count,
  output logic        sample,
  output logic        heat,
  output logic [5:0]  code,
  output logic        done
);

  localparam int GATE_LONGEST = FINAL_GATE_PERIODS > GATE_PERIODS ? FINAL_GATE_PERIODS : GATE_PERIODS;
  localparam int LONGEST = GATE_LONGEST > SETTLE_PERIODS ? GATE_LONGEST : SETTLE_PERIODS;
  localparam int TIMER_WIDTH = $clog2(LONGEST);

  typedef enum logic [2:0] {IDLE, SETTLE, FIRST_PULSE, GATE, SECOND_PULSE, READ} state_t;
  typedef enum logic [1:0] {SEARCH, CHECK_RESULT, CHECK_NEXT} phase_t;

  state_t state;
  phase_t phase;
  logic [TIMER_WIDTH-1:0] timer;
  logic [TIMER_WIDTH-1:0] timer_last;
  logic span_end;
  logic [2:0] bit_index;
  logic [5:0] result;
  logic [23:0] opening;
  logic [23:0] room;
  logic [23:0] result_magnitude;

  logic [23:0] gate;
  logic signed [23:0] slope;
  logic [23:0] magnitude;
  logic [5:0] kept;

  // Gate differences
  // Take every difference in 24 bits, because the count wraps every 7 ms and a
  // gate may cross the wrap.
  assign gate = count - opening;
  assign slope = gate - room;
  assign magnitude = slope < 0 ? -slope : slope;
  assign kept = slope > 0 ? result : code;

  // State spans
  always_comb begin
    case (state)
      SETTLE: timer_last = TIMER_WIDTH'(SETTLE_PERIODS - 1);
      FIRST_PULSE, SECOND_PULSE: timer_last = TIMER_WIDTH'(SAMPLE_PERIODS - 1);
      GATE:
        if (phase == SEARCH) timer_last = TIMER_WIDTH'(GATE_PERIODS - SAMPLE_PERIODS - 1);
        else timer_last = TIMER_WIDTH'(FINAL_GATE_PERIODS - SAMPLE_PERIODS - 1);
      READ: timer_last = TIMER_WIDTH'(READ_PERIODS - 1);
      default: timer_last = '0;
    endcase
  end

  assign span_end = timer == timer_last;

  // Search sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      phase <= SEARCH;
      timer <= '0;
      bit_index <= '0;
      result <= '0;
      opening <= '0;
      room <= '0;
      result_magnitude <= '0;
      code <= '0;
      sample <= 1'b0;
      heat <= 1'b0;
      done <= 1'b0;
    end else begin
      if (state == IDLE || span_end) timer <= '0;
      else timer <= timer + 1'b1;

      // Register the opening count once the held bits are steady
      if (state == GATE && timer == TIMER_WIDTH'(READ_PERIODS - 1)) opening <= count;

      if (state == IDLE) begin
        // Start the search at bit 5
        if (start) begin
          phase <= SEARCH;
          bit_index <= 3'd5;
          result <= '0;
          code <= 6'b100000;
          heat <= 1'b0;
          done <= 1'b0;
          state <= SETTLE;
        end
      end else if (span_end) begin
        case (state)
          SETTLE: begin
            sample <= 1'b1;
            state <= FIRST_PULSE;
          end

          FIRST_PULSE: begin
            sample <= 1'b0;
            state <= GATE;
          end

          GATE: begin
            sample <= 1'b1;
            state <= SECOND_PULSE;
          end

          SECOND_PULSE: begin
            sample <= 1'b0;
            state <= READ;
          end

          READ:
            if (!heat) begin
              // Keep the room gate and heat the tanks
              room <= gate;
              heat <= 1'b1;
              state <= SETTLE;
            end else begin
              heat <= 1'b0;
              case (phase)
                // Decide the trial bit and try the next one
                SEARCH: begin
                  result <= kept;
                  if (bit_index != 3'd0) begin
                    bit_index <= bit_index - 1'b1;
                    code <= kept | (6'd1 << (bit_index - 1'b1));
                    state <= SETTLE;
                  end else if (kept != 6'd63) begin
                    code <= kept;
                    phase <= CHECK_RESULT;
                    state <= SETTLE;
                  end else begin
                    code <= kept;
                    done <= 1'b1;
                    state <= IDLE;
                  end
                end

                // Measure the code above the result
                CHECK_RESULT: begin
                  result_magnitude <= magnitude;
                  code <= result + 1'b1;
                  phase <= CHECK_NEXT;
                  state <= SETTLE;
                end

                // Keep the code of smaller slope, the result on a tie
                default: begin
                  if (magnitude >= result_magnitude) code <= result;
                  done <= 1'b1;
                  state <= IDLE;
                end
              endcase
            end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
