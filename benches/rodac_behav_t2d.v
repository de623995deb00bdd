`timescale 1ps/1fs
// behavioural PFD and T2D for the first closed loop; thresholds come from the T2D bench
// through rodac_behav_t2d_fit.vh
module rodac_behav_t2d (
    input  [4:0]  din,
    output [31:0] dout
);
    real threshold_ps [1:31];
    real capture_ps;

    `include "rodac_behav_t2d_fit.vh"

    wire ckref = din[0];
    wire fb    = din[1];
    wire ckv   = din[2];
    wire cal   = din[3];
    wire restart = din[4];

    reg [30:0] therm = 31'd0;
    reg sign = 1'b0;
    assign dout = {sign, therm};

    reg up = 1'b0, down = 1'b0, calibrating = 1'b0;
    integer cal_edges = 0;
    real start_ps, stop_ps;

    function [30:0] thermometer(input real interval_ps);
        integer n;
        begin
            thermometer = 31'd0;
            for (n = 1; n <= 31; n = n + 1)
                if (interval_ps >= threshold_ps[n])
                    thermometer[n - 1] = 1'b1;
        end
    endfunction

    task finish(input real interval_ps, input reg lead);
        begin
            therm <= #(capture_ps) thermometer(interval_ps);
            sign <= #(capture_ps) lead;
        end
    endtask

    initial fit;

    // the phase detector is held in reset while the divider is
    always @(posedge restart) begin
        up = 1'b0;
        down = 1'b0;
    end

    always @(posedge ckref) begin
        if (cal) begin
            calibrating = 1'b1;
            cal_edges = 0;
        end else if (restart) begin
            up = 1'b0;
            down = 1'b0;
        end else if (down) begin
            down = 1'b0;
            finish($realtime - start_ps, 1'b0);
        end else if (!up) begin
            up = 1'b1;
            start_ps = $realtime;
        end
    end

    always @(posedge fb) begin
        if (!calibrating && !restart) begin
            if (up) begin
                up = 1'b0;
                finish($realtime - start_ps, 1'b1);
            end else if (!down) begin
                down = 1'b1;
                start_ps = $realtime;
            end
        end
    end

    always @(posedge ckv) begin
        if (calibrating) begin
            cal_edges = cal_edges + 1;
            if (cal_edges == 1)
                start_ps = $realtime;
            else begin
                calibrating = 1'b0;
                up = 1'b0;
                down = 1'b0;
                finish($realtime - start_ps, 1'b1);
            end
        end
    end
endmodule
