// ----------------------------------------------------------------------------
// yosys_map.v : sequential elements for the readers check mapping
// ----------------------------------------------------------------------------

module yosys_map (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       d,
    input  wire       enable,
    input  wire       scan_in,
    input  wire       scan_enable,
    input  wire       gate,
    input  wire       load,
    input  wire [3:0] bus,
    output reg        cleared,
    output reg        held,
    output wire       scanned,
    output reg        latched,
    output reg  [3:0] loaded
);

    // flop with asynchronous active-low reset
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            cleared <= 1'b0;
        else
            cleared <= d;

    // enable flop, alone on its enable
    always @(posedge clk)
        if (enable)
            held <= d;

    // Instantiate the scan flop by name, because dfflibmap leaves a mux before
    // a flop as a mux and never picks the scan flop; scan insertion places it.
    sky130_fd_sc_hd__sdfxtp_1 scan_flop (
        .CLK (clk),
        .D   (d),
        .SCD (scan_in),
        .SCE (scan_enable),
        .Q   (scanned)
    );

    // positive latch
    always_latch
        if (gate)
            latched = d;

    // four flops sharing clock and enable, for clockgate
    always @(posedge clk)
        if (load)
            loaded <= bus;

endmodule
