// MAHLO trim search register

module mahlo_ctrl (
    input  logic EN,
    input  logic TRIM0,
    input  logic TRIM1,
    input  logic TRIM2,
    input  logic CAL,
    input  logic CLK,
    input  logic RDY,
    input  logic CMP,
    output logic ENB,
    output logic DONE,
    output logic CMPON,
    output logic FSB0,
    output logic FSB1,
    output logic FSB2,
    output logic FSB3,
    output logic FSB4,
    output logic FSB5,
    output logic FSB6,
    output logic FSB7,
    output logic CSB0,
    output logic CSB1,
    output logic CSB2,
    output logic CSB3
);

    // Code 16 is divider tap 000, the untrimmed 1.20 V
    localparam logic [4:0] MIDDLE = 5'b10000;

    logic bias_reset_n;
    logic cal_stage;
    logic cal_synced;
    logic cal_previous;
    logic ready_stage;
    logic ready_synced;
    logic settled;
    logic searching;
    logic done;
    logic [4:0] count;
    logic [4:0] code;
    logic [4:0] trial;
    logic trim_enable;
    logic [4:0] selected;
    logic [1:0] phase;
    logic first_vote;
    logic second_vote;
    logic majority;
    logic start;
    logic deciding;
    logic finishing;

    // Invert enable
    assign ENB = ~EN;

    // Reset the bias side while EN or RDY is low
    assign bias_reset_n = EN & RDY;

    // Detect a CAL rise after two synchroniser stages
    // The stages reset low while EN or RDY is low, so that a CAL held high while RDY rises is an
    // edge. A CAL that stays high starts one search, and only a new rise after it starts another.
    assign start = cal_synced & ~cal_previous & ~searching;

    // Synchronise CAL and hold the search request
    // Reset these with the bias side, since EN may be high from power-up, and RDY low is then the
    // only reset. A CAL pulse that ends while RDY is low is lost, and RDY low drops a search.
    always_ff @(posedge CLK or negedge bias_reset_n) begin
        if (!bias_reset_n) begin
            cal_stage <= 1'b0;
            cal_synced <= 1'b0;
            cal_previous <= 1'b0;
            searching <= 1'b0;
        end else begin
            cal_stage <= CAL;
            cal_synced <= cal_stage;
            cal_previous <= cal_synced;
            if (start)
                searching <= 1'b1;
            else if (finishing)
                searching <= 1'b0;
        end
    end

    // Synchronise RDY
    // The stages clear at once when RDY falls and rise two clocks after it rises. The first takes
    // RDY rather than a constant 1, which would need a tie cell whose unused output floats.
    always_ff @(posedge CLK or negedge bias_reset_n) begin
        if (!bias_reset_n) begin
            ready_stage <= 1'b0;
            ready_synced <= 1'b0;
        end else begin
            ready_stage <= RDY;
            ready_synced <= ready_stage;
        end
    end

    // Name the count's fields during decisions
    // Once settled, the count's two low bits step the four clocks of a bit and the next two shift
    // in CMP, so that they hold the first two counted comparisons when the third decides.
    // Neither needs flip-flops of its own.
    assign phase = count[1:0];
    assign first_vote = count[3];
    assign second_vote = count[2];

    // Count 32 clocks of synchronised RDY, then the clocks of each bit
    always_ff @(posedge CLK or negedge bias_reset_n) begin
        if (!bias_reset_n) begin
            settled <= 1'b0;
            count <= '0;
        end else if (!settled) begin
            if (ready_synced)
                {settled, count} <= {settled, count} + 6'd1;
        end else if (!searching) begin
            count[1:0] <= 2'd0;
        end else begin
            count[1:0] <= phase + 2'd1;
            count[2] <= CMP;
            count[3] <= count[2];
        end
    end

    // Take the bit on trial from the code
    // The trial code has the bit on trial set and every lower bit clear.
    assign deciding = searching & settled & (phase == 2'd3);
    assign trial = code & (~code + 5'd1);
    assign finishing = deciding & trial[0];

    // Vote over the three counted comparisons
    // The third is taken straight from CMP at the clock that decides.
    assign majority = (first_vote & second_vote) | (CMP & (first_vote | second_vote));

    // Decide one bit every four clocks
    // VOUT too high clears the bit on trial, and the next lower bit goes on trial.
    always_ff @(posedge CLK or negedge bias_reset_n) begin
        if (!bias_reset_n) begin
            code <= MIDDLE;
            done <= 1'b0;
        end else if (start) begin
            code <= MIDDLE;
            done <= 1'b0;
        end else if (deciding) begin
            code <= (code & ~(trial & {5{majority}})) | (trial >> 1);
            if (trial[0])
                done <= 1'b1;
        end
    end

    // Bias the comparator during a search
    assign CMPON = searching & ready_synced;
    assign DONE = done;

    // Merge the static trim into the code until a search starts
    // The code holds 16 until then, so the trim's three bits are merged into it with no multiplexer.
    // EN low gives code 16 whatever TRIM holds, X and Z included.
    assign trim_enable = EN & ~(CMPON | done);
    assign selected = {code[4] & ~(TRIM2 & trim_enable), code[3] | (TRIM1 & trim_enable),
                       code[2] | (TRIM0 & trim_enable), code[1:0]};

    // Drive the active-low fine and coarse selects
    assign {FSB7, FSB6, FSB5, FSB4, FSB3, FSB2, FSB1, FSB0} = ~(8'b1 << selected[2:0]);
    assign {CSB3, CSB2, CSB1, CSB0} = ~(4'b1 << selected[4:3]);

endmodule
