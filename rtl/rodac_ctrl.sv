module rodac_ctrl
  import rodac_tables_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  input  logic [30:0] therm,
  input  logic        sign,
  output logic [14:0] band_th,
  output logic [30:0] fine_th,
  output logic [4:0]  fine_bin,
  output logic [2:0]  m_sel,
  output logic        restart,
  output logic        cal,
  output logic [1:0]  l_sel,
  output logic        adc_en,
  output logic        lock,
  output logic [2:0]  dit,
  output logic [7:0]  reg_rdata
);

  logic                  rst_sync_n;

  logic [31:0]                   sample_booth;
  logic [2:0]                    sample_dit;
  logic                          sample_sign;
  logic                          sample_live;
  logic [LUT_WIDTH-1:0]          sample_magnitude;
  logic [LUT_WIDTH-1:0]          error_magnitude;
  logic [SCALED_WIDTH-1:0]       error_scaled;
  logic                          error_sign;
  logic [2:0]                    error_dit;
  logic                          error_live;
  logic                          error_tag;
  logic [2:0]                    dit_used;
  logic                          dither_active;

  logic                  enable;
  logic                  auto_relock;
  logic                  hold;
  logic                  dither_off;
  logic                  relock;
  logic [1:0]            l_request;
  logic [3:0]            preset_band;
  logic [9:0]            preset_fine;
  logic                  open_loop;
  logic                  preset_mode;
  logic                  preset_lock;
  logic [7:0]            preset_gain;

  logic                  search_start;
  logic                  search_neighbour;
  logic                  search_done;
  logic                  search_fail;
  logic                  search_restart;
  logic [3:0]            search_band;
  logic [9:0]            search_fine;

  logic                  count_take;
  logic                  gain_default;
  logic                  gain_start;
  logic                  gain_preset;
  logic                  gain_done;
  logic                  gain_fail;
  logic [LUT_WIDTH-1:0]  count;
  logic [GAIN_WIDTH-1:0] kp;
  logic [GAIN_WIDTH-1:0] ki;

  logic                  lock_hit;
  logic                  lol_hit;
  logic                  rail_hit;
  logic                  lock_clear;
  logic                  sample_valid;
  logic                  normalized;

  logic                  filter_update;
  logic                  sample_frozen;
  logic                  filter_load;
  logic [9:0]            filter_load_fine;
  logic [9:0]            fine;
  logic [9:0]            fine_next;

  logic [2:0]            state;
  logic [3:0]            band;
  logic [3:0]            band_next;
  logic                  locked_next;
  logic                  cal_fail;
  logic                  lol_event;

  rodac_reset reset (
    .clk        (clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  // sample k is registered at edge k+1 and its error at k+2, and the dac
  // moves at k+3, so FB edge k+4 is the first to carry the correction
  rodac_error error_stage (
    .clk              (clk),
    .rst_n            (rst_sync_n),
    .therm            (therm),
    .sign             (sign),
    .restart          (restart),
    .cal              (cal),
    .dit_used         (dit_used),
    .sample_booth     (sample_booth),
    .sample_sign      (sample_sign),
    .sample_dit       (sample_dit),
    .sample_live      (sample_live),
    .sample_magnitude (sample_magnitude),
    .error_magnitude  (error_magnitude),
    .error_scaled     (error_scaled),
    .error_sign       (error_sign),
    .error_dit        (error_dit),
    .error_live       (error_live),
    .error_tag        (error_tag)
  );

  rodac_dither dither_sequence (
    .clk      (clk),
    .rst_n    (rst_sync_n),
    .active   (dither_active && !dither_off),
    .dit      (dit),
    .dit_used (dit_used)
  );

  rodac_regs regs (
    .clk         (clk),
    .rst_n       (rst_sync_n),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_we      (reg_we),
    .reg_rdata   (reg_rdata),
    .state       (state),
    .locked      (lock),
    .lol_event   (lol_event),
    .cal_fail    (cal_fail),
    .band        (band),
    .fine        (fine),
    .count_whole (count[LUT_WIDTH-1:3]),
    .kp_scaled   (kp[GAIN_WIDTH-1:4]),
    .enable      (enable),
    .auto_relock (auto_relock),
    .hold        (hold),
    .dither_off  (dither_off),
    .relock      (relock),
    .m_sel       (m_sel),
    .l_request   (l_request),
    .preset_band (preset_band),
    .preset_fine (preset_fine),
    .open_loop   (open_loop),
    .preset_mode (preset_mode),
    .preset_lock (preset_lock),
    .preset_gain (preset_gain)
  );

  rodac_seq seq (
    .clk              (clk),
    .rst_n            (rst_sync_n),
    .enable           (enable),
    .auto_relock      (auto_relock),
    .preset_mode      (preset_mode),
    .preset_lock      (preset_lock),
    .open_loop        (open_loop),
    .hold             (hold),
    .relock           (relock),
    .preset_band      (preset_band),
    .preset_fine      (preset_fine),
    .search_start     (search_start),
    .search_neighbour (search_neighbour),
    .search_done      (search_done),
    .search_fail      (search_fail),
    .search_band      (search_band),
    .search_fine      (search_fine),
    .search_restart   (search_restart),
    .count_take       (count_take),
    .gain_default     (gain_default),
    .gain_start       (gain_start),
    .gain_preset      (gain_preset),
    .gain_done        (gain_done),
    .gain_fail        (gain_fail),
    .sample_live      (sample_live),
    .error_live       (error_live),
    .error_tag        (error_tag),
    .lock_hit         (lock_hit),
    .lol_hit          (lol_hit),
    .rail_hit         (rail_hit),
    .lock_clear       (lock_clear),
    .sample_valid     (sample_valid),
    .normalized       (normalized),
    .fine             (fine),
    .filter_update    (filter_update),
    .sample_frozen    (sample_frozen),
    .filter_load      (filter_load),
    .filter_load_fine (filter_load_fine),
    .state            (state),
    .band             (band),
    .band_next        (band_next),
    .restart          (restart),
    .cal              (cal),
    .dither_active    (dither_active),
    .locked           (lock),
    .locked_next      (locked_next),
    .cal_fail         (cal_fail),
    .lol_event        (lol_event)
  );

  rodac_search search (
    .clk          (clk),
    .rst_n        (rst_sync_n),
    .start        (search_start),
    .neighbour    (search_neighbour),
    .neighbour_up (fine[9]),
    .sample       (sample_live),
    .sample_sign  (sample_sign),
    .band         (search_band),
    .fine         (search_fine),
    .restart      (search_restart),
    .done         (search_done),
    .fail         (search_fail)
  );

  rodac_gain gain (
    .clk         (clk),
    .rst_n       (rst_sync_n),
    .use_default (gain_default),
    .count_load  (count_take),
    .count_in    (sample_magnitude),
    .start       (gain_start),
    .preset_load (gain_preset),
    .preset_gain (preset_gain),
    .band        (band),
    .fine        (fine),
    .m_sel       (m_sel),
    .count       (count),
    .kp          (kp),
    .ki          (ki),
    .done        (gain_done),
    .fail        (gain_fail)
  );

  rodac_filter filter (
    .clk           (clk),
    .rst_n         (rst_sync_n),
    .sample_booth  (sample_booth),
    .sample_dit    (sample_dit),
    .sample_frozen (sample_frozen),
    .kp            (kp),
    .ki            (ki),
    .update        (filter_update),
    .load          (filter_load),
    .load_fine     (filter_load_fine),
    .fine          (fine),
    .fine_next     (fine_next)
  );

  rodac_lock lock_detect (
    .clk        (clk),
    .rst_n      (rst_sync_n),
    .clear      (lock_clear),
    .sample     (sample_valid),
    .armed      (lock),
    .normalized (normalized),
    .magnitude  (error_magnitude),
    .scaled     (error_scaled),
    .sign       (error_sign),
    .dit        (error_dit),
    .fine       (fine),
    .m_sel      (m_sel),
    .count      (count),
    .lock_hit   (lock_hit),
    .lol_hit    (lol_hit),
    .rail_hit   (rail_hit)
  );

  rodac_dac dac (
    .clk       (clk),
    .rst_n     (rst_sync_n),
    .band_next (band_next),
    .fine_next (fine_next),
    .band_th   (band_th),
    .fine_th   (fine_th),
    .fine_bin  (fine_bin)
  );

  rodac_adc_gate adc_gate (
    .clk         (clk),
    .rst_n       (rst_sync_n),
    .locked_next (locked_next),
    .l_request   (l_request),
    .l_sel       (l_sel),
    .adc_en      (adc_en)
  );

endmodule
