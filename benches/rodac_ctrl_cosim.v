`timescale 1ps/1ps

// ngspice d_cosim wrapper (Icarus, simulation="ivlng"), one vector each way
module rodac_ctrl_cosim (
  input  [46:0] din,
  output [70:0] dout
);

  rodac_ctrl ctrl (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .reg_addr  (din[5:2]),
    .reg_wdata (din[13:6]),
    .reg_we    (din[14]),
    .sign      (din[15]),
    .therm     (din[46:16]),
    .band_th   (dout[14:0]),
    .fine_th   (dout[45:15]),
    .fine_bin  (dout[50:46]),
    .m_sel     (dout[53:51]),
    .restart   (dout[54]),
    .cal       (dout[55]),
    .l_sel     (dout[57:56]),
    .adc_en    (dout[58]),
    .lock      (dout[59]),
    .dit       (dout[62:60]),
    .reg_rdata (dout[70:63])
  );

endmodule
