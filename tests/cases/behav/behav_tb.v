`timescale 1ps/1fs
// drives the behavioural oscillator and divider: M = 6, band 6, the fine code moved between two
// values at a phase that walks through the whole divider cycle, and every FB edge printed
module behav_tb;
    reg [55:0] din;
    wire [1:0] dout;
    integer k;
    integer low_code;
    integer high_code;
    real phase_step;

    rodac_behav oscillator (.din(din), .dout(dout));

    task set_code(input integer band, input integer fine);
        integer i;
        begin
            for (i = 0; i < 15; i = i + 1)
                din[i] = band > i;
            for (i = 0; i < 31; i = i + 1)
                din[15 + i] = (fine >> 5) > i;
            din[50:46] = fine[4:0];
        end
    endtask

    always @(posedge dout[1])
        $display("fb %0d", $realtime);

    initial begin
        if (!$value$plusargs("low=%d", low_code))
            low_code = 260;
        if (!$value$plusargs("high=%d", high_code))
            high_code = 291;
        din = 56'd0;
        din[53:51] = 3'd2;
        din[54] = 1'b1;
        set_code(6, low_code);
        #5000 din[54] = 1'b0;
        #200000;

        // 200 code changes, each 37 ns after the last plus a step of 50 ps, so every phase of
        // the 10 ns divider cycle sees one
        for (k = 0; k < 200; k = k + 1) begin
            #(37000 + 50)
            set_code(6, k % 2 ? low_code : high_code);
        end
        #100000 $finish;
    end
endmodule
