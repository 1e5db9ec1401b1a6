`timescale 1ns / 1ps

// stoic_bias_regs with one input and one output vector, for ngspice's d_cosim
module register_cosim (
    input  logic [3:0]  pins_in,
    output logic [16:0] pins_out
);

    // Bit 3 of pins_in is the first node of the deck's input list, and so on down.
    stoic_bias_regs regs (
        .SCK(pins_in[3]),
        .SDI(pins_in[2]),
        .CSB(pins_in[1]),
        .RSTN(pins_in[0]),
        .SDO(pins_out[16]),
        .PCODE(pins_out[15:0])
    );

endmodule
