// Co-simulation wrapper for control

`timescale 1ns / 1ps

// Pack the ports into one vector each, because vlnggen lists scalar ports
// in the order of Verilator's header, which is not the declaration order.
module control_cosim (
    input  wire [2:0] inputs,   // ABOVE PH1 TEST, first d_cosim input first
    output wire [1:0] outputs   // SKIP TRIP, first d_cosim output first
);

    control core (
        .ABOVE (inputs[2]),
        .PH1   (inputs[1]),
        .TEST  (inputs[0]),
        .SKIP  (outputs[1]),
        .TRIP  (outputs[0])
    );

endmodule
