module rodac_adc_gate (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       locked_next,
  input  logic [1:0] l_request,
  output logic [1:0] l_sel,
  output logic       adc_en
);

  // the divider retimes adc_en on its own falling edge, so l_sel moves only
  // after the gate has been closed for 16 reference cycles, and the gate
  // opens again 16 cycles after that
  localparam logic [3:0] WAIT_CYCLES_M1 = 4'd15;

  localparam logic [1:0] OPEN = 2'd0;
  localparam logic [1:0] CLOSING = 2'd1;
  localparam logic [1:0] REOPENING = 2'd2;

  logic [1:0] phase;
  logic [1:0] phase_next;
  logic [1:0] l_sel_next;
  logic [3:0] wait_count;
  logic [3:0] wait_count_next;

  always_comb begin
    phase_next = phase;
    l_sel_next = l_sel;
    wait_count_next = wait_count;
    case (phase)
      OPEN:
        if (l_request != l_sel) begin
          phase_next = CLOSING;
          wait_count_next = '0;
        end
      CLOSING:
        if (wait_count == WAIT_CYCLES_M1) begin
          phase_next = REOPENING;
          l_sel_next = l_request;
          wait_count_next = '0;
        end else
          wait_count_next = wait_count + 4'd1;
      default:
        if (wait_count == WAIT_CYCLES_M1)
          phase_next = OPEN;
        else
          wait_count_next = wait_count + 4'd1;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= OPEN;
      l_sel <= '0;
      wait_count <= '0;
      adc_en <= 1'b0;
    end else begin
      phase <= phase_next;
      l_sel <= l_sel_next;
      wait_count <= wait_count_next;
      adc_en <= locked_next && phase_next == OPEN && l_request == l_sel_next;
    end

endmodule
