`timescale 1ns / 1ps

// ngspice hands the pins' start levels to Icarus with no edge, so a deck that
// starts with tm low would never clear the flops. This wrapper, used only in
// the circuit simulation, holds the clear for the first picosecond instead.
module sequencer_cosim (
    input  logic       tm,
    input  logic       tck,
    input  logic       pd,
    input  logic [5:0] code_pin,
    output logic [5:0] code,
    output logic       step
);

    logic power_on;

    initial begin
        power_on = 1'b0;
        #0.001 power_on = 1'b1;
    end

    sequencer core (
        .tm       (tm & power_on),
        .tck      (tck),
        .pd       (pd),
        .code_pin (code_pin),
        .code     (code),
        .step     (step)
    );

endmodule
