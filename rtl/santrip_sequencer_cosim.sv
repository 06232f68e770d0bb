// Santrip sequencer for d_cosim

`timescale 1ps / 1ps

module santrip_sequencer_cosim (
    input  wire [24:0] pins_in,
    output wire [25:0] pins_out
);

    wire        rst_n_seen;
    wire [15:0] din_q;

    // Pass reset behind the time-zero start
    // The VPI layer sets every input before the registers wait on their
    // events. The zero delay moves the reset after them, so a reset held
    // low from the start still clears every register.
    assign #0 rst_n_seen = pins_in[1];

    santrip_sequencer core (
        .clk    (pins_in[0]),
        .rst_n  (rst_n_seen),
        .en     (pins_in[2]),
        .we     (pins_in[3]),
        .mode   (pins_in[4]),
        .addr   (pins_in[8:5]),
        .din    (pins_in[24:9]),
        .rwl_en (pins_out[0]),
        .wwl_en (pins_out[1]),
        .wdrv_en(pins_out[2]),
        .sa_en  (pins_out[3]),
        .mode_q (pins_out[4]),
        .clk_c  (pins_out[5]),
        .addr_q (pins_out[9:6]),
        .din_q  (din_q)
    );

    assign pins_out[25:10] = din_q;

endmodule
