// Control logic testbench

`timescale 1ns / 1ps

module tb_control;

    localparam int CYCLES = 4000;

    logic above;
    logic ph1;
    logic test;
    wire  skip;
    wire  trip;

    logic trip_expected;
    logic check_skip;
    int   seed;
    int   failures;
    int   checks;

    control dut (
        .ABOVE (above),
        .PH1   (ph1),
        .TEST  (test),
        .SKIP  (skip),
        .TRIP  (trip)
    );

    // Compare both outputs with the expected values
    task automatic check(input string where);
        logic skip_expected;
        skip_expected = test | above;
        checks++;
        if (check_skip && skip !== skip_expected) begin
            failures++;
            if (failures <= 10)
                $display("FAIL %0t %s: SKIP=%b, expected %b (TEST=%b ABOVE=%b)",
                         $time, where, skip, skip_expected, test, above);
        end
        if (trip !== trip_expected) begin
            failures++;
            if (failures <= 10)
                $display("FAIL %0t %s: TRIP=%b, expected %b (TEST=%b ABOVE=%b)",
                         $time, where, trip, trip_expected, test, above);
        end
    endtask

    // Draw a number below a limit from the fixed seed
    function automatic int draw(input int limit);
        int value;
        value = $random(seed);
        if (value < 0)
            value = -value;
        return value % limit;
    endfunction

    task automatic set_test(input logic level);
        test = level;
        if (!level)
            trip_expected = 1'b0;
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        seed = 7;
        failures = 0;
        checks = 0;
        check_skip = 1'b1;
        trip_expected = 1'b0;
        above = 1'b0;
        ph1 = 1'b0;
        test = 1'b0;
        #1 check("start");

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            // Sample ABOVE at PH1 rise
            if (test)
                trip_expected = above;
            ph1 = 1'b1;
            #1 check("after PH1 rise");

            // Clear asynchronously while PH1 is high, now and then
            #49;
            if (test && draw(16) == 0) begin
                set_test(1'b0);
                #1 check("TEST fall, PH1 high");
                #49;
            end else begin
                #50;
            end
            ph1 = 1'b0;
            #1 check("after PH1 fall");

            // Enter or leave test mode between the phases
            #99;
            if (draw(12) == 0)
                set_test(!test);
            #1 check("after TEST change");

            // Return ABOVE low at PH2 rise, then decide
            #199;
            above = 1'b0;
            #1 check("after PH2 rise");
            #199;
            above = draw(4) != 0;
            #1 check("after decision");
            #399;

            if ((cycle + 1) % 1000 == 0)
                $display("tb_control: %0d cycles, %0d checks, %0d failures",
                         cycle + 1, checks, failures);
        end

        // An unknown decision is never registered outside test mode
        set_test(1'b0);
        check_skip = 1'b0;
        above = 1'bx;
        repeat (3) begin
            ph1 = 1'b1;
            #1 check("unknown ABOVE, PH1 high");
            #99 ph1 = 1'b0;
            #1 check("unknown ABOVE, PH1 low");
            #899;
        end

        $display("tb_control: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
