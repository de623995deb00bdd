module rodac_seq
  import rodac_tables_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,

  // control register fields
  input  logic       enable,
  input  logic       auto_relock,
  input  logic       preset_mode,
  input  logic       preset_lock,
  input  logic       open_loop,
  input  logic       hold,
  input  logic       relock,
  input  logic [3:0] preset_band,
  input  logic [9:0] preset_fine,

  // band search
  output logic       search_start,
  output logic       search_neighbour,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic [3:0] search_band,
  input  logic [9:0] search_fine,
  input  logic       search_restart,

  // normalization
  output logic       count_take,
  output logic       gain_default,
  output logic       gain_start,
  output logic       gain_preset,
  input  logic       gain_done,
  input  logic       gain_fail,

  // samples entering and leaving the error stage
  input  logic       sample_live,
  input  logic       error_live,
  input  logic       error_tag,

  // lock detection
  input  logic       lock_hit,
  input  logic       lol_hit,
  input  logic       rail_hit,
  output logic       lock_clear,
  output logic       sample_valid,
  output logic       normalized,

  // filter
  input  logic [9:0] fine,
  output logic       filter_update,
  output logic       sample_frozen,
  output logic       filter_load,
  output logic [9:0] filter_load_fine,

  // state and outputs
  output logic [2:0] state,
  output logic [3:0] band,
  output logic [3:0] band_next,
  output logic       restart,
  output logic       cal,
  output logic       dither_active,
  output logic       locked,
  output logic       locked_next,
  output logic       cal_fail,
  output logic       lol_event
);

  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] SETTLE = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] ACQUIRE = 3'd3;
  localparam logic [2:0] NORMALIZE = 3'd4;
  localparam logic [2:0] LOCKED = 3'd5;
  localparam logic [2:0] FAIL = 3'd6;

  localparam logic [9:0] SETTLE_LAST = 10'(SETTLE_CYCLES - 1);
  localparam logic [9:0] PRESET_SETTLE_LAST = 10'd3;
  localparam logic [9:0] ACQUIRE_LAST = 10'(ACQUIRE_CYCLES - 1);

  // normalization timing in cycles after entry: cal is high after edges 0 to
  // CAL_CYCLES - 1, and the count is taken from the second cal sample, whose
  // neighbours are cal samples too
  localparam logic [9:0] CAL_LAST = 10'(CAL_CYCLES - 1);
  localparam logic [9:0] COUNT_CYCLE = 10'd3;
  localparam logic [9:0] DIVIDE_CYCLE = 10'd6;

  // integral path frozen for the first live samples after closing the loop
  // from the presets, so the phase step from the divider restart does not
  // charge the slow integral mode; counted as they enter the error stage,
  // where their product is formed
  localparam int ALIGN_WIDTH = $clog2(PHASE_CYCLES + 1);
  localparam logic [ALIGN_WIDTH-1:0] ALIGN_START = ALIGN_WIDTH'(PHASE_CYCLES);

  logic [2:0]             state_next;
  logic [9:0]             timer;
  logic [9:0]             timer_next;
  logic [ALIGN_WIDTH-1:0] align;
  logic [ALIGN_WIDTH-1:0] align_next;
  logic                   preset_path;
  logic                   preset_path_next;
  logic                   lock_path;
  logic                   lock_path_next;
  logic                   restart_next;
  logic                   cal_next;
  logic                   cal_fail_next;
  logic                   relock_now;
  logic                   gain_ready;
  logic                   gain_refused;

  assign sample_valid = error_live && !error_tag && (state == ACQUIRE || state == LOCKED);
  assign normalized = state == LOCKED;
  assign filter_update = sample_valid && !hold && !open_loop;
  assign sample_frozen = align != '0;
  assign gain_default = state != NORMALIZE && state != LOCKED;
  assign count_take = state == NORMALIZE && timer == COUNT_CYCLE;
  assign gain_start = state == NORMALIZE && timer == DIVIDE_CYCLE && !lock_path;
  assign gain_preset = state == NORMALIZE && timer == DIVIDE_CYCLE && lock_path;
  assign dither_active = state == ACQUIRE || state == NORMALIZE || state == LOCKED;

  assign relock_now = (relock && state != IDLE && state != SETTLE)
                   || (state == LOCKED && locked && lol_hit && auto_relock);

  always_comb begin
    state_next = state;
    timer_next = timer == 10'h3ff ? timer : timer + 10'd1;
    align_next = align != '0 && sample_live ? align - 1'b1 : align;
    preset_path_next = preset_path;
    lock_path_next = lock_path;
    restart_next = restart;
    cal_next = 1'b0;
    locked_next = locked;
    cal_fail_next = cal_fail;
    band_next = band;
    filter_load = 1'b0;
    filter_load_fine = fine;
    search_start = 1'b0;
    search_neighbour = 1'b0;
    lock_clear = 1'b0;
    lol_event = 1'b0;

    case (state)
      IDLE:
        if (enable) begin
          state_next = SETTLE;
          timer_next = '0;
          cal_fail_next = 1'b0;
          preset_path_next = preset_mode;
          lock_path_next = preset_mode && preset_lock;
          if (preset_mode) begin
            band_next = preset_band;
            filter_load = 1'b1;
            filter_load_fine = preset_fine;
          end
        end

      SETTLE:
        if (timer == (preset_path ? PRESET_SETTLE_LAST : SETTLE_LAST)) begin
          timer_next = '0;
          if (preset_path) begin
            state_next = NORMALIZE;
            cal_next = 1'b1;
          end else begin
            state_next = SEARCH;
            search_start = 1'b1;
          end
        end

      SEARCH: begin
        band_next = search_band;
        filter_load = 1'b1;
        filter_load_fine = search_fine;
        restart_next = search_restart;
        if (search_fail) begin
          state_next = FAIL;
          cal_fail_next = 1'b1;
          restart_next = 1'b1;
        end else if (search_done) begin
          state_next = ACQUIRE;
          timer_next = '0;
          restart_next = 1'b0;
          lock_clear = 1'b1;
        end
      end

      // a time-out or a rail moves to the neighbour band in the direction of the code
      ACQUIRE:
        if (lock_hit) begin
          state_next = NORMALIZE;
          timer_next = '0;
          cal_next = 1'b1;
          lock_clear = 1'b1;
        end else if (timer == ACQUIRE_LAST || rail_hit) begin
          state_next = SEARCH;
          search_neighbour = 1'b1;
          restart_next = 1'b1;
          lock_clear = 1'b1;
        end

      // the gains reach the products one cycle after they are written, so
      // the loop closes a cycle after the division ends
      // a preset locked state takes its gains from the register once the count is in, and
      // closes the loop locked with both filter paths acting
      NORMALIZE: begin
        cal_next = timer < CAL_LAST;
        if (lock_path) begin
          if (timer == DIVIDE_CYCLE) begin
            state_next = LOCKED;
            locked_next = 1'b1;
            lock_clear = 1'b1;
            restart_next = 1'b0;
            filter_load = 1'b1;
          end
        end else if (gain_ready) begin
          if (gain_refused) begin
            state_next = FAIL;
            cal_fail_next = 1'b1;
            restart_next = 1'b1;
          end else begin
            state_next = LOCKED;
            lock_clear = 1'b1;
            if (preset_path) begin
              restart_next = 1'b0;
              align_next = ALIGN_START;
              filter_load = 1'b1;
            end
          end
        end
      end

      LOCKED:
        if (locked && lol_hit) begin
          locked_next = 1'b0;
          lol_event = 1'b1;
          lock_clear = 1'b1;
        end else if (!locked && lock_hit)
          locked_next = 1'b1;

      default: ;
    endcase

    // new sequence on request or loss of lock
    if (relock_now) begin
      restart_next = 1'b1;
      cal_next = 1'b0;
      locked_next = 1'b0;
      cal_fail_next = 1'b0;
      align_next = '0;
      timer_next = '0;
      lock_clear = 1'b1;
      search_neighbour = 1'b0;
      preset_path_next = preset_mode;
      lock_path_next = preset_mode && preset_lock;
      filter_load = 1'b0;
      if (preset_mode) begin
        state_next = SETTLE;
        band_next = preset_band;
        filter_load = 1'b1;
        filter_load_fine = preset_fine;
      end else begin
        state_next = SEARCH;
        search_start = 1'b1;
      end
    end

    // codes from the presets in open loop
    if (open_loop) begin
      band_next = preset_band;
      filter_load = 1'b1;
      filter_load_fine = preset_fine;
    end

    if (!enable) begin
      state_next = IDLE;
      restart_next = 1'b1;
      cal_next = 1'b0;
      locked_next = 1'b0;
      align_next = '0;
      search_start = 1'b0;
      search_neighbour = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
      align <= '0;
      preset_path <= 1'b0;
      lock_path <= 1'b0;
      band <= '0;
      restart <= 1'b1;
      cal <= 1'b0;
      locked <= 1'b0;
      cal_fail <= 1'b0;
      gain_ready <= 1'b0;
      gain_refused <= 1'b0;
    end else begin
      gain_ready <= gain_done;
      gain_refused <= gain_fail;
      state <= state_next;
      timer <= timer_next;
      align <= align_next;
      preset_path <= preset_path_next;
      lock_path <= lock_path_next;
      band <= band_next;
      restart <= restart_next;
      cal <= cal_next;
      locked <= locked_next;
      cal_fail <= cal_fail_next;
    end

endmodule
