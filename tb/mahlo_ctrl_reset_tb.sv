// MAHLO trim decoder reset test

`timescale 1ns / 1ps

module mahlo_ctrl_reset_tb;

    logic [2:0] trim;
    logic enable_bar;
    logic [7:0] select;
    logic [7:0] select_bar;
    logic [3:0] levels;
    int unknown_outputs;

    mahlo_ctrl dut (
        .EN(1'b0), .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .ENB(enable_bar),
        .SEL0(select[0]), .SEL1(select[1]), .SEL2(select[2]), .SEL3(select[3]),
        .SEL4(select[4]), .SEL5(select[5]), .SEL6(select[6]), .SEL7(select[7]),
        .SELB0(select_bar[0]), .SELB1(select_bar[1]), .SELB2(select_bar[2]), .SELB3(select_bar[3]),
        .SELB4(select_bar[4]), .SELB5(select_bar[5]), .SELB6(select_bar[6]), .SELB7(select_bar[7])
    );

    initial begin
        unknown_outputs = 0;
        levels = 4'bzx10;

        // Hold EN low and drive every trim pin at 0, 1, X and Z
        for (int pattern = 0; pattern < 64; pattern++) begin
            int unknown;

            trim = {levels[pattern / 16], levels[(pattern / 4) % 4], levels[pattern % 4]};
            #10;

            // Count unknown outputs
            unknown = 0;
            if ($isunknown(enable_bar))
                unknown++;
            for (int tap = 0; tap < 8; tap++) begin
                if ($isunknown(select[tap]))
                    unknown++;
                if ($isunknown(select_bar[tap]))
                    unknown++;
            end
            unknown_outputs += unknown;
            $display("case EN=0 TRIM=%b: SEL=%b SELB=%b ENB=%b, %0d unknown", trim, select, select_bar,
                     enable_bar, unknown);
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
