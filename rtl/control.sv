// Switch control logic

`timescale 1ns / 1ps

module control (
    input  logic ABOVE,
    input  logic PH1,
    input  logic TEST,
    output logic SKIP,
    output logic TRIP
);

    logic trip_q;

    assign SKIP = TEST | ABOVE;

    // Sample the decision at PH1 rise, cleared while TEST is low
    always_ff @(posedge PH1 or negedge TEST) begin
        if (!TEST)
            trip_q <= 1'b0;
        else
            trip_q <= ABOVE;
    end

    // Gate the output with TEST so that TRIP is 0 from time zero, before the
    // register has seen an edge of either PH1 or TEST.
    assign TRIP = trip_q & TEST;

endmodule
