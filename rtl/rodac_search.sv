module rodac_search
  import rodac_tables_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       neighbour,
  input  logic       neighbour_up,
  input  logic       sample,
  input  logic       sample_sign,
  output logic [3:0] band,
  output logic [9:0] fine,
  output logic       restart,
  output logic       done,
  output logic       fail
);

  localparam logic [3:0] BAND_FIRST = 4'd0;
  localparam logic [3:0] FINE_HALF = 4'd4;
  localparam logic [3:0] FINE_QUARTER = 4'd5;
  localparam logic [3:0] CONFIRM_LOW = 4'd6;
  localparam logic [3:0] CONFIRM_HIGH = 4'd7;
  localparam logic [3:0] START_CODE = 4'd8;

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] PREPARE = 2'd1;
  localparam logic [1:0] RUN = 2'd2;

  localparam int VOTE_FIRST = TRIAL_SAMPLES - VOTE_SAMPLES;
  localparam logic [4:0] SAMPLE_LAST = 5'(TRIAL_SAMPLES - 1);
  localparam logic [2:0] PREPARE_LAST = 3'(TRIAL_PREPARE - 1);

  logic [1:0] phase;
  logic [3:0] step;
  logic [3:0] chosen;
  logic       upper_half;
  logic       upper_quarter;
  logic       retried;
  logic [2:0] wait_count;
  logic [4:0] samples;
  logic [3:0] votes;
  logic [3:0] votes_next;
  logic       slow;
  logic [3:0] trial_band;
  logic [9:0] trial_fine;

  // slow (sign set, REF first) keeps a trial band and moves the fine interval up;
  // one move to a neighbour band is allowed a sequence, whether a confirm or
  // the acquisition asks for it, so two failures cannot walk between bands
  assign votes_next = votes + {3'd0, sample_sign};
  assign slow = votes_next > 4'(VOTE_SAMPLES / 2);

  always_comb begin
    trial_band = chosen;
    trial_fine = SEARCH_CODE;
    case (step)
      FINE_HALF:    trial_fine = FINE_HALF_CODE;
      FINE_QUARTER: trial_fine = upper_half ? FINE_HIGH_CODE : FINE_LOW_CODE;
      CONFIRM_LOW:  trial_fine = CONFIRM_LOW_CODE;
      CONFIRM_HIGH: trial_fine = CONFIRM_HIGH_CODE;
      START_CODE:   trial_fine = {upper_half, upper_quarter, 8'd128};
      default:      trial_band = chosen | (4'd8 >> step);
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= IDLE;
      step <= BAND_FIRST;
      chosen <= '0;
      upper_half <= 1'b0;
      upper_quarter <= 1'b0;
      retried <= 1'b0;
      wait_count <= '0;
      samples <= '0;
      votes <= '0;
      band <= '0;
      fine <= SEARCH_CODE;
      restart <= 1'b1;
      done <= 1'b0;
      fail <= 1'b0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;
      band <= trial_band;
      fine <= trial_fine;

      if (start) begin
        phase <= PREPARE;
        step <= BAND_FIRST;
        chosen <= '0;
        retried <= 1'b0;
        wait_count <= '0;
        restart <= 1'b1;
      end else if (neighbour) begin
        restart <= 1'b1;
        wait_count <= '0;
        if (retried || (neighbour_up ? chosen == 4'd15 : chosen == 4'd0)) begin
          phase <= IDLE;
          fail <= 1'b1;
        end else begin
          phase <= PREPARE;
          step <= FINE_HALF;
          chosen <= neighbour_up ? chosen + 4'd1 : chosen - 4'd1;
          retried <= 1'b1;
        end
      end else
        case (phase)
          PREPARE:
            if (wait_count == PREPARE_LAST) begin
              wait_count <= '0;
              if (step == START_CODE) begin
                phase <= IDLE;
                done <= 1'b1;
              end else begin
                phase <= RUN;
                restart <= 1'b0;
                samples <= '0;
                votes <= '0;
              end
            end else
              wait_count <= wait_count + 3'd1;

          RUN:
            if (sample) begin
              samples <= samples + 5'd1;
              if (samples >= 5'(VOTE_FIRST))
                votes <= votes_next;
              if (samples == SAMPLE_LAST) begin
                phase <= PREPARE;
                restart <= 1'b1;
                step <= step + 4'd1;
                case (step)
                  FINE_HALF:    upper_half <= slow;
                  FINE_QUARTER: upper_quarter <= slow;
                  CONFIRM_LOW:
                    if (!slow) begin
                      if (retried || chosen == 4'd0) begin
                        phase <= IDLE;
                        fail <= 1'b1;
                      end else begin
                        step <= FINE_HALF;
                        chosen <= chosen - 4'd1;
                        retried <= 1'b1;
                      end
                    end
                  CONFIRM_HIGH:
                    if (slow) begin
                      if (retried || chosen == 4'd15) begin
                        phase <= IDLE;
                        fail <= 1'b1;
                      end else begin
                        step <= FINE_HALF;
                        chosen <= chosen + 4'd1;
                        retried <= 1'b1;
                      end
                    end
                  default:
                    if (slow)
                      chosen <= trial_band;
                endcase
              end
            end

          default: ;
        endcase
    end

endmodule
