// sky130_fd_sc_hd__dlclkp_1 for Icarus: latch open while CLK is low, then an AND
`timescale 1ns/1ps
module sky130_fd_sc_hd__dlclkp_1 (input CLK, input GATE, output GCLK);
    reg enable;
    always @(CLK or GATE)
        if (!CLK) enable = GATE;
    assign GCLK = CLK & enable;
endmodule
