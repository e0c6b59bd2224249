// Sequencer as the test-mode bench sees it, with park taken inverted.
// d_cosim holds every output at 0 until Icarus runs, which is after the operating point. With
// park inverted here and inverted back in the bench's bridge, the operating point has the top
// plates on VPARK, as POR and the reset state give on the chip.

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

    assign park_n = ~park;

endmodule
