// Sequencer as the test-mode bench sees it, with park taken inverted

`timescale 1ns / 1ps

module testmode_pins (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sdi,
    input  logic       load,
    input  logic       fire,
    output logic       busy,
    output logic       park_n,
    output logic [7:0] inj
);

    logic park;

    tm_sequencer sequencer (
        .clk, .rst_n, .sdi, .load, .fire, .busy, .park, .inj
    );

    // d_cosim holds every output at 0 until Icarus runs, which is after the operating point.
    // Inverted here and again in the bench's bridge, park is high at the operating point, as
    // the reset state and POR make it on the chip.
    assign park_n = ~park;

endmodule
