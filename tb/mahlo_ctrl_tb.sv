// MAHLO trim decoder testbench

`timescale 1ns / 1ps

module mahlo_ctrl_tb;

    import mahlo_ctrl_model::*;

    logic enable;
    logic [2:0] trim;
    logic enable_bar;
    logic [7:0] select;
    logic [7:0] select_bar;
    int failures;

    mahlo_ctrl dut (
        .EN(enable), .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .ENB(enable_bar),
        .SEL0(select[0]), .SEL1(select[1]), .SEL2(select[2]), .SEL3(select[3]),
        .SEL4(select[4]), .SEL5(select[5]), .SEL6(select[6]), .SEL7(select[7]),
        .SELB0(select_bar[0]), .SELB1(select_bar[1]), .SELB2(select_bar[2]), .SELB3(select_bar[3]),
        .SELB4(select_bar[4]), .SELB5(select_bar[5]), .SELB6(select_bar[6]), .SELB7(select_bar[7])
    );

    initial begin
        failures = 0;

        // Run every enable and trim combination
        for (int pattern = 0; pattern < 16; pattern++) begin
            logic [7:0] expected;
            logic ok;

            {enable, trim} = pattern[3:0];
            #10;

            // Compare every output with the model
            expected = expected_select(enable, trim);
            ok = (select === expected) && (select_bar === ~expected) && (enable_bar === ~enable);
            if (!ok)
                failures++;
            $display("case EN=%b TRIM=%b: SEL=%b SELB=%b ENB=%b, expected SEL=%b, %0s",
                     enable, trim, select, select_bar, enable_bar, expected, ok ? "ok" : "failed");
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
