`timescale 1ps/1fs
// behavioural oscillator and feedback divider for the settling run; the fit include comes from
// the DCO and divider benches of the same corner
module rodac_behav (
    input  [55:0] din,
    output [1:0]  dout
);
    localparam integer POINTS = 5;

    integer code_point [0:POINTS - 1];
    real table_mhz [0:16 * POINTS - 1];
    real pole_tau_ps;
    real fb_delay_ps;
    integer preload;

    `include "rodac_behav_fit.vh"

    wire [14:0] band_th  = din[14:0];
    wire [30:0] fine_th  = din[45:15];
    wire [4:0]  fine_bin = din[50:46];
    wire [2:0]  m_sel    = din[53:51];
    wire        restart  = din[54];

    reg ckv = 1'b0;
    reg fb = 1'b0;
    reg fb_out = 1'b0;
    reg wrapped = 1'b0;
    integer count = 0;
    integer code = 0;
    integer next;
    real frequency;
    real goal;
    real half;

    assign dout = {fb_out, ckv};

    function integer ones(input [30:0] value);
        integer i;
        begin
            ones = 0;
            for (i = 0; i < 31; i = i + 1)
                ones = ones + value[i];
        end
    endfunction

    // piecewise linear in the fine code between the benched codes
    function real target(input integer band, input integer fine);
        integer k;
        real share;
        begin
            k = 0;
            while (k < POINTS - 2 && fine > code_point[k + 1])
                k = k + 1;
            share = (fine - code_point[k]) * 1.0 / (code_point[k + 1] - code_point[k]);
            target = 1e6 * (table_mhz[band * POINTS + k] * (1.0 - share)
                            + table_mhz[band * POINTS + k + 1] * share);
        end
    endfunction

    // current-node pole: the frequency relaxes toward the code's value every half period
    initial begin
        fit;
        frequency = target(ones({16'd0, band_th}), 32 * ones(fine_th) + fine_bin);
        forever begin
            code = 32 * ones(fine_th) + fine_bin;
            goal = target(ones({16'd0, band_th}), code);
            // an unknown code before the first update leaves the oscillator where it was
            if (!(goal > 1e6))
                goal = frequency > 1e6 ? frequency : 1e8;
            if (!(frequency > 1e6))
                frequency = goal;
            half = 0.5e12 / frequency;
            frequency = goal + (frequency - goal) * $exp(-half / pole_tau_ps);
            #(half) ckv = ~ckv;
        end
    end

    // FB rises on the edge that wraps the count, so a count held at preload puts the first FB
    // edge M - preload CKV edges after the release (the first edge that sees RESTART low is one)
    reg wrap;
    always @(posedge ckv) begin
        if (restart) begin
            count <= preload;
            wrapped <= 1'b0;
            fb <= 1'b0;
        end else begin
            next = count + 1;
            wrap = next >= m_sel + 4;
            if (wrap)
                next = 0;
            count <= next;
            if (wrap)
                wrapped <= 1'b1;
            fb <= (wrapped || wrap) && next < (m_sel + 4) / 2;
        end
    end

    always @(fb)
        fb_out <= #(fb_delay_ps) fb;
endmodule
