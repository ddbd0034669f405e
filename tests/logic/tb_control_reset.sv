// Control logic reset test

`timescale 1ns / 1ps

module tb_control_reset;

    localparam int SAMPLES = 12000;

    // Running: PH1 runs from time zero and TEST goes high after a few cycles
    logic above;
    logic ph1;
    logic test;
    wire  skip;
    wire  trip;

    // Idle: TEST goes high before PH1 has ever risen
    logic idle_ph1;
    logic idle_test;
    wire  idle_skip;
    wire  idle_trip;

    // Quiet: inputs set by initializers, so no edge at time zero, and PH1 stopped
    logic quiet_ph1 = 1'b0;
    logic quiet_test = 1'b0;
    wire  quiet_skip;
    wire  quiet_trip;

    // Held: TEST held low from time zero by its initializer, with no edge, and
    // raised before PH1's first rise; TRIP is read in between
    logic held_above = 1'b0;
    logic held_ph1 = 1'b0;
    logic held_test = 1'b0;
    wire  held_skip;
    wire  held_trip;

    int unknown_outputs;
    int unknown;

    control running (
        .ABOVE (above),
        .PH1   (ph1),
        .TEST  (test),
        .SKIP  (skip),
        .TRIP  (trip)
    );

    control idle (
        .ABOVE (above),
        .PH1   (idle_ph1),
        .TEST  (idle_test),
        .SKIP  (idle_skip),
        .TRIP  (idle_trip)
    );

    control quiet (
        .ABOVE (above),
        .PH1   (quiet_ph1),
        .TEST  (quiet_test),
        .SKIP  (quiet_skip),
        .TRIP  (quiet_trip)
    );

    control held (
        .ABOVE (held_above),
        .PH1   (held_ph1),
        .TEST  (held_test),
        .SKIP  (held_skip),
        .TRIP  (held_trip)
    );

    // Drive every input from time zero
    initial begin
        above = 1'b0;
        ph1 = 1'b0;
        test = 1'b0;
        idle_ph1 = 1'b0;
        idle_test = 1'b0;
    end

    initial forever begin
        ph1 = 1'b1;
        #100 ph1 = 1'b0;
        #900;
    end

    initial forever begin
        #600 above = 1'b1;
        #800 above = 1'b0;
        #600;
    end

    initial begin
        #4200 test = 1'b1;
        #4000 test = 1'b0;
    end

    initial begin
        #1200 idle_test = 1'b1;
        #2000;
        forever begin
            idle_ph1 = 1'b1;
            #100 idle_ph1 = 1'b0;
            #900;
        end
    end

    initial begin
        #1 held_above = 1'b1;
        #5 held_test = 1'b1;
        #10;
        forever begin
            held_ph1 = 1'b1;
            #100 held_ph1 = 1'b0;
            #900;
        end
    end

    // Sample the outputs 1 ps after time zero and every 1 ns after that
    initial begin
        $timeformat(-9, 3, " ns", 0);
        unknown_outputs = 0;
        #0.001;
        for (int sample = 0; sample < SAMPLES; sample++) begin
            unknown = $isunknown(skip) + $isunknown(trip) + $isunknown(idle_skip) +
                      $isunknown(idle_trip) + $isunknown(quiet_skip) + $isunknown(quiet_trip) +
                      $isunknown(held_skip) + $isunknown(held_trip);
            if (unknown != 0) begin
                unknown_outputs += unknown;
                if (unknown_outputs <= 10)
                    $display("UNKNOWN %0t: SKIP TRIP running %b%b, idle %b%b, quiet %b%b, held %b%b",
                             $time, skip, trip, idle_skip, idle_trip, quiet_skip, quiet_trip,
                             held_skip, held_trip);
            end
            if ((sample + 1) % 4000 == 0)
                $display("tb_control_reset: %0d ns sampled, %0d unknown",
                         sample + 1, unknown_outputs);
            #1;
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
