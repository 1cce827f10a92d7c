// Wake sequencer reset test

`timescale 1ns / 1ps

module ldo_seq_reset_tb;

    localparam realtime PERIOD = 100ns;
    localparam int      RESET_CYCLES = 3;
    localparam int      CYCLES_AFTER = 60;   // past READY with EN high (2 + 8 + 30 edges)

    logic CLK = 1'b0;
    logic RST_N = 1'bx;
    logic EN = 1'bx;
    wire  bias_en, pre, qfg_hold, rdy;

    logic en_level;
    int   samples = 0;
    int   unknown = 0;

    ldo_seq dut (
        .CLK      (CLK),
        .RST_N    (RST_N),
        .EN       (EN),
        .bias_en  (bias_en),
        .pre      (pre),
        .qfg_hold (qfg_hold),
        .rdy      (rdy)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // Count every output bit that is X or Z
    task automatic sample(string where);
        logic [3:0] outputs;
        outputs = {bias_en, pre, qfg_hold, rdy};
        samples++;
        for (int i = 0; i < 4; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown++;
                if (unknown <= 20)
                    $display("ldo_seq_reset_tb: %t: %s: bias_en pre qfg_hold rdy = %b",
                             $realtime, where, outputs);
            end
        end
    endtask

    // Power up with every flop unknown, EN at its level from the start
    initial begin
        $timeformat(-9, 1, " ns", 0);
        if (!$value$plusargs("en=%b", en_level)) $fatal(1, "ldo_seq_reset_tb: give +en=0 or +en=1");
        $display("ldo_seq_reset_tb: reset with EN %b", en_level);
        #(PERIOD / 4);
        EN = en_level;
        RST_N = 1'b0;
        #5ns;
        sample("reset asserted");
        repeat (RESET_CYCLES) begin
            @(negedge CLK);
            sample("in reset");
        end
        #(PERIOD / 4);
        RST_N = 1'b1;
        repeat (CYCLES_AFTER) begin
            @(negedge CLK);
            sample("after reset");
        end
        $display("ldo_seq_reset_tb: %0d samples of 4 outputs, %0d unknown", samples, unknown);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
