// Wake sequencer testbench against a reference model

`timescale 1ns / 1ps

module ldo_seq_tb;

    localparam realtime PERIOD = 100ns;
    localparam realtime GUARD  = 3ns;     // EN and RST_N move no closer than this to a rising CLK edge
    localparam realtime SETTLE = 5ns;     // outputs may move this long after a CLK edge or reset
    localparam int      N_BIAS = 8;
    localparam int      N_RDY  = 30;
    localparam int      N_LEAD = 7;
    localparam int      N_WAKE = N_BIAS + N_RDY;
    localparam int      N_RANDOM = 600;
    localparam int      MAX_REPORTS = 20;

    logic CLK = 1'b0;
    logic RST_N = 1'bx;
    logic EN = 1'b0;
    wire  bias_en, pre, qfg_hold, rdy;

    localparam int SEED = 20261224;
    int seed = SEED;
    int checks = 0;
    int mismatches = 0;
    int holes = 0;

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

    // Reference model
    // The model ignores the clock gate, which must not change what the pins do.
    logic sync1 = 1'b0, sync2 = 1'b0;
    logic awake = 1'b0;           // a wake is under way (BIAS, RUN, RELEASE or READY)
    logic bias_on = 1'b0;         // bias stays on one edge past the end of a wake
    int   elapsed = 0;            // edges since the wake entered BIAS, saturating

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            sync1 = 1'b0;
            sync2 = 1'b0;
            awake = 1'b0;
            bias_on = 1'b0;
            elapsed = 0;
        end else begin
            if (awake && !sync2) begin
                awake = 1'b0;
            end else if (awake) begin
                if (elapsed < N_WAKE) elapsed = elapsed + 1;
            end else if (sync2 && !bias_on) begin
                awake = 1'b1;
                bias_on = 1'b1;
                elapsed = 0;
            end else begin
                bias_on = 1'b0;
            end
            sync2 = sync1;
            sync1 = EN;
        end
    end

    function automatic logic [3:0] expected();
        logic running, released, ready;
        running  = awake && elapsed >= N_BIAS;
        released = awake && elapsed >= N_WAKE - N_LEAD;
        ready    = awake && elapsed >= N_WAKE;
        return {bias_on, !running, !released, ready};
    endfunction

    localparam int OFF = 0, BIAS = 1, RUN = 2, RELEASE = 3, READY = 4, SHUTDOWN = 5;

    function automatic int state();
        if (!awake)                         return bias_on ? SHUTDOWN : OFF;
        else if (elapsed < N_BIAS)          return BIAS;
        else if (elapsed < N_WAKE - N_LEAD) return RUN;
        else if (elapsed < N_WAKE)          return RELEASE;
        else                                return READY;
    endfunction

    function automatic string name(int code);
        case (code)
            OFF:      return "OFF";
            BIAS:     return "BIAS";
            RUN:      return "RUN";
            RELEASE:  return "RELEASE";
            READY:    return "READY";
            default:  return "SHUTDOWN";
        endcase
    endfunction

    // Output checks
    task automatic compare(string where);
        logic [3:0] want, got;
        want = expected();
        got  = {bias_en, pre, qfg_hold, rdy};
        checks++;
        if (got !== want) begin
            mismatches++;
            if (mismatches <= MAX_REPORTS)
                $display("ldo_seq_tb: %t: %s in %s: bias_en pre qfg_hold rdy = %b, model %b",
                         $realtime, where, name(state()), got, want);
        end
    endtask

    always @(negedge CLK) compare("mid-cycle");

    // Catch an output moving away from a CLK edge or reset assertion
    realtime last_edge = 0;
    always @(posedge CLK or negedge RST_N) last_edge = $realtime;

    always @(bias_en or pre or qfg_hold or rdy) begin
        if ($realtime > 0 && $realtime - last_edge > SETTLE) begin
            mismatches++;
            if (mismatches <= MAX_REPORTS)
                $display("ldo_seq_tb: %t: output moved %t after the last edge",
                         $realtime, $realtime - last_edge);
        end
    end

    // Coverage of the cases the bench must reach
    int en_falls [6] = '{0, 0, 0, 0, 0, 0};
    int resets_in [6] = '{0, 0, 0, 0, 0, 0};
    int short_pulses = 0;
    int sampled_pulses = 0;

    always @(negedge EN) if (RST_N) en_falls[state()]++;

    // Stimulus helpers
    function automatic int pick(int low, int high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // Wait whole cycles, then to a random point clear of the next rising edge
    task automatic wait_cycles(int cycles);
        repeat (cycles) @(posedge CLK);
        @(posedge CLK);
        #(GUARD + 1ps * pick(0, int'((PERIOD - 2 * GUARD) / 1ps)));
    endtask

    // Wait for the model to reach a state, then to a random point in the second half-cycle
    task automatic wait_state(int code, int limit = 200);
        int n = 0;
        @(negedge CLK);
        while (state() != code && n < limit) begin
            @(negedge CLK);
            n++;
        end
        if (state() != code) begin
            $display("ldo_seq_tb: %t: the model never reached %s", $realtime, name(code));
            holes++;
        end
        #(1ps * pick(0, int'((PERIOD / 2 - GUARD) / 1ps)));
    endtask

    // A pulse of EN shorter than a period, clear of rising edges at both ends
    task automatic en_pulse();
        realtime width, start, stop, phase;
        logic level;
        level = EN;
        forever begin
            start = GUARD + 1ps * pick(0, int'((PERIOD - 2 * GUARD) / 1ps));
            width = 1ps * pick(100, int'((PERIOD - 1ns) / 1ps));
            stop  = start + width;
            phase = stop - PERIOD * $floor(stop / PERIOD);
            if (phase > GUARD && phase < PERIOD - GUARD) break;
        end
        @(posedge CLK);
        #(start);
        EN = !level;
        #(width);
        EN = level;
        short_pulses++;
        if (stop > PERIOD) sampled_pulses++;
    endtask

    task automatic reset_pulse(int cycles);
        resets_in[state()]++;
        RST_N = 1'b0;
        #(SETTLE);
        compare("in reset");
        wait_cycles(cycles);
        RST_N = 1'b1;
    endtask

    // Directed cases
    task automatic directed();
        int states [4] = '{BIAS, RUN, RELEASE, READY};

        $display("ldo_seq_tb: full wake and shutdown");
        EN = 1'b1;
        wait_state(READY);
        wait_cycles(5);
        EN = 1'b0;
        wait_state(OFF);
        wait_cycles(5);

        $display("ldo_seq_tb: EN falling in each state");
        foreach (states[i]) begin
            EN = 1'b1;
            wait_state(states[i]);
            wait_cycles(pick(0, 3));
            EN = 1'b0;
            wait_state(OFF);
            wait_cycles(4);
        end
        EN = 1'b1;
        wait_cycles(0);
        EN = 1'b0;
        wait_cycles(4);

        $display("ldo_seq_tb: EN back high during the shutdown");
        EN = 1'b1;
        wait_state(READY);
        EN = 1'b0;
        wait_state(SHUTDOWN);
        EN = 1'b1;
        wait_state(READY);
        EN = 1'b0;
        wait_cycles(0);
        EN = 1'b1;
        wait_state(SHUTDOWN);
        EN = 1'b0;
        wait_state(OFF);
        wait_cycles(4);

        $display("ldo_seq_tb: EN pulses shorter than a period in each state");
        repeat (12) begin
            en_pulse();
            wait_cycles(4);
        end
        foreach (states[i]) begin
            EN = 1'b1;
            wait_state(states[i]);
            repeat (3) en_pulse();
            EN = 1'b0;
            wait_state(OFF);
            wait_cycles(4);
        end

        $display("ldo_seq_tb: reset in the middle of a wake");
        foreach (states[i]) begin
            EN = 1'b1;
            wait_state(states[i]);
            wait_cycles(pick(0, 2));
            reset_pulse(pick(1, 3));
            wait_state(READY);
            EN = 1'b0;
            wait_state(OFF);
            wait_cycles(3);
        end
        EN = 1'b1;
        wait_state(RUN);
        reset_pulse(2);
        EN = 1'b0;
        wait_cycles(6);
        EN = 1'b1;
        wait_state(READY);
        EN = 1'b0;
        wait_state(SHUTDOWN);
        reset_pulse(1);
        wait_cycles(4);
    endtask

    // Random EN from a fixed seed
    task automatic random_run();
        $display("ldo_seq_tb: %0d random events, seed %0d", N_RANDOM, SEED);
        repeat (N_RANDOM) begin
            case (pick(0, 9))
                0, 1:    en_pulse();
                2:       if (pick(0, 3) == 0) reset_pulse(pick(1, 2));
                default: begin
                    wait_cycles(pick(0, 3) == 0 ? pick(0, 50) : pick(0, 4));
                    EN = !EN;
                end
            endcase
        end
        EN = 1'b0;
        wait_state(OFF);
        wait_cycles(4);
    endtask

    task automatic coverage();
        for (int code = OFF; code <= SHUTDOWN; code++) begin
            $display("ldo_seq_tb: EN fell %0d times in %s, resets %0d",
                     en_falls[code], name(code), resets_in[code]);
            if (en_falls[code] == 0) begin
                $display("ldo_seq_tb: EN never fell in %s", name(code));
                holes++;
            end
            if (code != OFF && resets_in[code] == 0) begin
                $display("ldo_seq_tb: reset never came in %s", name(code));
                holes++;
            end
        end
        $display("ldo_seq_tb: %0d short EN pulses, %0d of them across a rising edge",
                 short_pulses, sampled_pulses);
        if (sampled_pulses == 0 || sampled_pulses == short_pulses) begin
            $display("ldo_seq_tb: short pulses do not cover both kinds");
            holes++;
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        #1ns;
        RST_N = 1'b0;
        #(PERIOD * 2.75);
        RST_N = 1'b1;
        wait_cycles(4);
        directed();
        random_run();
        coverage();
        $display("ldo_seq_tb: %0d checks, %0d mismatches, %0d coverage holes", checks, mismatches, holes);
        $display("failures = %0d", mismatches + holes);
        $finish;
    end

    initial begin
        #(PERIOD * 200000);
        $fatal(1, "ldo_seq_tb: time-out");
    end

endmodule
