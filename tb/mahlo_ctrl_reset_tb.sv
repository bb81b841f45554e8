// MAHLO trim search register reset test

`timescale 1ns / 1ps

module mahlo_ctrl_reset_tb;

    logic enable;
    logic [2:0] trim;
    logic cal;
    logic clock;
    logic ready;
    logic comparator;
    logic enable_bar;
    logic done;
    logic comparator_on;
    logic [7:0] fine_bar;
    logic [3:0] coarse_bar;
    logic [3:0] levels;
    int unknown_outputs;

    mahlo_ctrl dut (
        .EN(enable), .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .CAL(cal), .CLK(clock),
        .RDY(ready), .CMP(comparator), .ENB(enable_bar), .DONE(done), .CMPON(comparator_on),
        .FSB0(fine_bar[0]), .FSB1(fine_bar[1]), .FSB2(fine_bar[2]), .FSB3(fine_bar[3]),
        .FSB4(fine_bar[4]), .FSB5(fine_bar[5]), .FSB6(fine_bar[6]), .FSB7(fine_bar[7]),
        .CSB0(coarse_bar[0]), .CSB1(coarse_bar[1]), .CSB2(coarse_bar[2]), .CSB3(coarse_bar[3])
    );

    // Count unknown outputs
    function automatic int unknown();
        unknown = 0;
        if ($isunknown(enable_bar))
            unknown++;
        if ($isunknown(done))
            unknown++;
        if ($isunknown(comparator_on))
            unknown++;
        for (int tap = 0; tap < 8; tap++)
            if ($isunknown(fine_bar[tap]))
                unknown++;
        for (int group = 0; group < 4; group++)
            if ($isunknown(coarse_bar[group]))
                unknown++;
    endfunction

    initial begin
        unknown_outputs = 0;
        levels = 4'bzx10;

        // Hold EN low with CAL, CLK, RDY and CMP unknown and every trim pin at 0, 1, X and Z
        enable = 1'b0;
        {cal, clock, ready, comparator} = 'x;
        for (int pattern = 0; pattern < 64; pattern++) begin
            int found;

            trim = {levels[pattern / 16], levels[(pattern / 4) % 4], levels[pattern % 4]};
            #10;
            found = unknown();
            unknown_outputs += found;
            $display("case EN=0 TRIM=%b: FSB=%b CSB=%b DONE=%b CMPON=%b ENB=%b, %0d unknown", trim, fine_bar,
                     coarse_bar, done, comparator_on, enable_bar, found);
        end

        // Raise EN and RDY with CAL low and CMP unknown, and run 40 clocks at each trim
        // The comparator is off before a search, so its output is unknown.
        {cal, clock, ready} = '0;
        trim = '0;
        #500;
        enable = 1'b1;
        #500;
        ready = 1'b1;
        for (int code = 0; code < 8; code++) begin
            int found;

            trim = 3'(code);
            found = 0;
            for (int clock_index = 0; clock_index < 40; clock_index++) begin
                clock = 1'b1;
                #400;
                found += unknown();
                #100;
                clock = 1'b0;
                #500;
            end
            unknown_outputs += found;
            $display("case EN=1 RDY=1 TRIM=%b, 40 clocks before the first CAL: FSB=%b CSB=%b DONE=%b CMPON=%b ENB=%b, %0d unknown",
                     trim, fine_bar, coarse_bar, done, comparator_on, enable_bar, found);
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
