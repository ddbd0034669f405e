// Switch control logic

`timescale 1ns / 1ps

module control (
    input  logic ABOVE,
    input  logic PH1,
    input  logic TEST,
    output logic SKIP,
    output logic TRIP
);

    logic clear_n;
    logic trip_q;

    assign SKIP = TEST | ABOVE;

    // The register's clear, a copy of TEST. An always_comb block runs once at
    // time zero after the always_ff block below has started, so a TEST that is
    // low from time zero, with no edge, still clears the register.
    always_comb clear_n = TEST;

    // Sample the decision at PH1 rise, cleared while TEST is low
    always_ff @(posedge PH1 or negedge clear_n) begin
        if (!clear_n)
            trip_q <= 1'b0;
        else
            trip_q <= ABOVE;
    end

    // Gate the output with TEST so that TRIP is 0 while TEST is low
    assign TRIP = trip_q & TEST;

endmodule
