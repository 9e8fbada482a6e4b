// Reset test of the calibration logic: no output bit may be unknown once reset has been asserted.
`timescale 1ns / 1ps

module tb_cal_reset;

    logic        cal_clk = 1'b0;
    logic        rst_n;                 // unknown at power-up
    logic        late    = 1'bx;
    logic [5:0]  dac;
    logic [3:0]  fine;
    logic        locked;
    logic        track;
    logic [11:0] outputs;
    logic [11:0] seen = '0;             // bits found unknown at any sample
    int          samples = 0;
    int          seed    = 5;

    mootrim_cal dut (
        .cal_clk (cal_clk),
        .rst_n   (rst_n),
        .late    (late),
        .dac     (dac),
        .fine    (fine),
        .locked  (locked),
        .track   (track)
    );

    assign outputs = {track, locked, fine, dac};

    // $isunknown gives 1 for known values in Icarus 13, so each bit is
    // tested by its reduction XOR against x.
    task automatic sample();
        samples++;
        for (int i = 0; i < 12; i++)
            if ((^outputs[i]) === 1'bx)
                seen[i] = 1'b1;
    endtask

    task automatic clock(input logic decision);
        late = decision;
        #4 cal_clk = 1'b1;
        #1 sample();
        #7 cal_clk = 1'b0;
        #4 sample();
    endtask

    initial begin
        // Reset with cal_clk running and the decision unknown
        #2 rst_n = 1'b0;
        #1 sample();
        repeat (3) begin
            #4 cal_clk = 1'b1;
            #1 sample();
            #4 cal_clk = 1'b0;
            #1 sample();
        end
        rst_n = 1'b1;
        #1 sample();

        // Search and tracking on known decisions
        repeat (60)
            clock(($random(seed) & 1) ? 1'b1 : 1'b0);

        // Reset again while tracking
        #2 rst_n = 1'b0;
        #1 sample();
        #2 rst_n = 1'b1;
        repeat (10)
            clock(($random(seed) & 1) ? 1'b1 : 1'b0);

        $display("%0d samples, unknown bits %b", samples, seen);
        $display("unknowns = %0d", $countones(seen));
        $finish;
    end

endmodule
