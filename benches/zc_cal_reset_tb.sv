// Reset test of zc_cal: no output may be unknown once reset has acted

`timescale 1ns / 1ps

module zc_cal_reset_tb;

    localparam int HALF_PERIOD_NS = 500;
    localparam int SAMPLE_NS      = 50;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       zout  = 1'bx;
    logic       cal_fault;
    logic       done;
    logic       run;
    logic       sel;
    logic [4:0] trim;

    int  unknowns = 0;
    int  samples  = 0;
    bit  checking = 1'b0;
    int  seed     = 5;

    zc_cal dut (.*);

    always #HALF_PERIOD_NS clk = ~clk;

    // Output check
    // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit
    // is known, so we test the reduction XOR, which is x for any x or z bit.
    function automatic void check(string when);
        samples++;
        if ((^{cal_fault, done, run, sel, trim}) === 1'bx) begin
            unknowns++;
            $display("unknown output at %0t (%s): cal_fault %b done %b run %b sel %b trim %b",
                     $time, when, cal_fault, done, run, sel, trim);
        end
    endfunction

    always @(cal_fault or done or run or sel or trim)
        if (checking) check("change");

    always #SAMPLE_NS
        if (checking) check("sample");

    // zout while rst_n is low: every level, unknown and floating included
    task automatic any_level(int clocks);
        repeat (clocks * 4) begin
            #(HALF_PERIOD_NS / 2 + 7);
            case ($unsigned($random(seed)) % 4)
                0: zout = 1'b0;
                1: zout = 1'b1;
                2: zout = 1'bx;
                default: zout = 1'bz;
            endcase
        end
    endtask

    // zout after release: a random level between edges
    task automatic random_level(int clocks);
        repeat (clocks * 3) begin
            #(HALF_PERIOD_NS * 2 / 3 + 3);
            zout = $random(seed);
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // rst_n is low from time zero, so the registers are cleared by the
        // first clock edges rather than by an edge on rst_n.
        @(posedge clk);
        @(negedge clk);
        #1 checking = 1'b1;
        check("reset");
        any_level(6);

        // First calibration, interrupted mid-search
        @(posedge clk);
        #300 rst_n = 1'b1;
        random_level(5);
        #170;
        if (sel !== 1'b1) begin
            // No figure is printed, so the run counts as failed.
            $display("the second reset did not land in the search");
            $finish;
        end
        rst_n = 1'b0;
        #1 check("reset asserted");
        any_level(4);

        // Second calibration, run to the end and beyond
        @(posedge clk);
        #700 rst_n = 1'b1;
        random_level(30);

        checking = 1'b0;
        $display("reset test checked %0d samples", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
