module rodac_filter
  import rodac_tables_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,

  // sample in the first stage
  input  logic [31:0]           sample_booth,
  input  logic [2:0]            sample_dit,
  input  logic                  sample_frozen,
  input  logic [GAIN_WIDTH-1:0] kp,
  input  logic [GAIN_WIDTH-1:0] ki,

  // same sample one cycle later
  input  logic                  update,
  input  logic                  load,
  input  logic [9:0]            load_fine,
  output logic [9:0]            fine,
  output logic [9:0]            fine_next
);

  // the fine code (integ + ki e) / 2^5 + kp e, rounded, equals
  // (integ + (ki + 32 kp) e + 2^15) >> 16 and is taken from the unclamped sum,
  // while the accumulator integ + ki e saturates on its own; the sums are
  // formed modulo 2^WIDTH and 2^INTEG_WIDTH, which hold their true values
  localparam int WIDTH = 33;
  localparam int INTEG_WIDTH = 29;

  typedef logic [WIDTH-1:0] word_t;
  typedef logic [INTEG_WIDTH-1:0] short_t;

  typedef struct packed {
    word_t sum;
    word_t carry;
  } pair_t;

  logic [25:0]           integ;
  logic [25:0]           integ_next;
  logic [25:0]           integ_clamped;
  logic [9:0]            fine_clamped;
  logic [GAIN_WIDTH+5:0] combined;
  logic [GAIN_WIDTH+7:0] combined_triple;
  logic [GAIN_WIDTH+1:0] proportional_triple;
  logic [GAIN_WIDTH+1:0] integral_triple;
  pair_t                 fine_rows;
  /* verilator lint_off UNUSEDSIGNAL */
  pair_t                 integ_rows;
  /* verilator lint_on UNUSEDSIGNAL */
  short_t                integ_row_sum;
  short_t                integ_row_carry;
  pair_t                 fine_last;
  pair_t                 integ_last;
  word_t                 fine_sum;
  /* verilator lint_off UNUSEDSIGNAL */
  word_t                 integ_sum;
  /* verilator lint_on UNUSEDSIGNAL */

  function automatic pair_t compress(input word_t a, input word_t b, input word_t c);
    compress.sum = a ^ b ^ c;
    compress.carry = ((a & b) | (a & c) | (b & c)) << 1;
  endfunction

  // one radix-8 booth row of the multiple m from one-hot selects; the +1 of a
  // negative digit goes to a correction row
  function automatic word_t booth_row(input logic [7:0] select, input word_t m, input word_t m3,
                                      input int shift);
    word_t chosen;
    chosen = ({WIDTH{select[0]}} & m) | ({WIDTH{select[1]}} & (m << 1))
           | ({WIDTH{select[2]}} & m3) | ({WIDTH{select[3]}} & (m << 2))
           | ({WIDTH{select[4]}} & ~m) | ({WIDTH{select[5]}} & ~(m << 1))
           | ({WIDTH{select[6]}} & ~m3) | ({WIDTH{select[7]}} & ~(m << 2));
    booth_row = chosen << shift;
  endfunction

  // the low digits of the table and of the dither share bit 0, so their two
  // corrections are summed into bits 0 and 1
  function automatic word_t corrections(input logic [31:0] word, input logic dither_negative);
    corrections = '0;
    for (int j = 1; j < 4; j++)
      corrections[3 * j] = |word[8 * j + 4 +: 4];
    corrections[0] = |word[7:4] ^ dither_negative;
    corrections[1] = |word[7:4] & dither_negative;
  endfunction

  // rows of the signed table value times m, plus DITHER_STEP_Q dit m as two
  // radix-8 digits, reduced to two in the first stage
  function automatic pair_t first_stage(input logic [31:0] word, input logic [2:0] position,
                                        input word_t m, input word_t m3, input word_t constant);
    logic [7:0] dither_low_select;
    pair_t low;
    pair_t high;
    pair_t merged;
    pair_t joined;
    dither_low_select = dither_low(position);
    low = compress(booth_row(word[7:0], m, m3, 0), booth_row(word[15:8], m, m3, 3),
                   booth_row(word[23:16], m, m3, 6));
    high = compress(booth_row(word[31:24], m, m3, 9), booth_row(dither_low_select, m, m3, 0),
                    booth_row(dither_high(position), m, m3, 3));
    merged = compress(low.sum, low.carry, high.sum);
    joined = compress(merged.sum, merged.carry, high.carry);
    first_stage = compress(joined.sum, joined.carry,
                           corrections(word, |dither_low_select[7:4]) | constant);
  endfunction

  // static multiples of the gains
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      combined <= '0;
      combined_triple <= '0;
      proportional_triple <= '0;
      integral_triple <= '0;
    end else begin
      combined <= {kp, 5'd0} + {6'd0, ki};
      combined_triple <= {3'd0, kp, 5'd0} + {2'd0, kp, 6'd0} + {8'd0, ki} + {7'd0, ki, 1'b0};
      proportional_triple <= {2'd0, kp} + {1'd0, kp, 1'b0};
      integral_triple <= {2'd0, ki} + {1'd0, ki, 1'b0};
    end

  // first stage; a frozen sample keeps the accumulator and acts through kp alone
  assign integ_rows = first_stage(sample_booth, sample_dit, sample_frozen ? '0 : WIDTH'(ki),
                                  sample_frozen ? '0 : WIDTH'(integral_triple), '0);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fine_rows <= '0;
      integ_row_sum <= '0;
      integ_row_carry <= '0;
    end else begin
      fine_rows <= first_stage(sample_booth, sample_dit,
                               sample_frozen ? WIDTH'({kp, 5'd0}) : WIDTH'(combined),
                               sample_frozen ? WIDTH'({proportional_triple, 5'd0}) : WIDTH'(combined_triple),
                               WIDTH'(1 << 15));
      integ_row_sum <= integ_rows.sum[INTEG_WIDTH-1:0];
      integ_row_carry <= integ_rows.carry[INTEG_WIDTH-1:0];
    end

  // second stage
  assign fine_last = compress(WIDTH'(integ), fine_rows.sum, fine_rows.carry);
  assign integ_last = compress(WIDTH'(integ), WIDTH'(integ_row_sum), WIDTH'(integ_row_carry));
  assign fine_sum = fine_last.sum + fine_last.carry;
  assign integ_sum = integ_last.sum + integ_last.carry;

  assign fine_clamped = fine_sum[WIDTH-1] ? '0 : fine_sum[WIDTH-2:26] != '0 ? FINE_MAX : fine_sum[25:16];
  assign integ_clamped = integ_sum[INTEG_WIDTH-1] ? '0
                       : integ_sum[INTEG_WIDTH-2:26] != '0 ? INTEG_MAX : integ_sum[25:0];

  always_comb begin
    if (load) begin
      integ_next = {load_fine, 16'd0};
      fine_next = load_fine;
    end else if (update) begin
      integ_next = integ_clamped;
      fine_next = fine_clamped;
    end else begin
      integ_next = integ;
      fine_next = fine;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integ <= '0;
      fine <= '0;
    end else begin
      integ <= integ_next;
      fine <= fine_next;
    end

endmodule
