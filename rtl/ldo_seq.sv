// LDO wake sequencer

module ldo_seq #(
    parameter int unsigned N_BIAS = 8,   // BIAS cycles, 0.8 us at 10 MHz
    parameter int unsigned N_RDY  = 30,  // RUN cycles, 3 us at 10 MHz
    parameter int unsigned N_LEAD = 7    // cycles from the hold's release to RDY, 0.7 us at 10 MHz
) (
    input  logic CLK,       // loads only the ICG
    input  logic RST_N,     // asynchronous
    input  logic EN,        // asynchronous
    output logic bias_en,
    output logic pre,
    output logic qfg_hold,
    output logic rdy
);

    // Down-counter shared by BIAS and RUN
    localparam int unsigned N_MAX = (N_BIAS > N_RDY) ? N_BIAS : N_RDY;
    localparam int unsigned CW    = (N_MAX > 1) ? $clog2(N_MAX) : 1;

    if (N_BIAS < 1 || N_RDY < 1) begin : g_bad_param
        $error("ldo_seq: N_BIAS and N_RDY must be at least 1");
    end
    if (N_LEAD < 1 || N_LEAD >= N_RDY) begin : g_bad_lead
        $error("ldo_seq: N_LEAD must be at least 1 and below N_RDY");
    end

    typedef enum logic [1:0] {
        S_OFF   = 2'd0,
        S_BIAS  = 2'd1,
        S_RUN   = 2'd2,
        S_READY = 2'd3
    } state_t;

    logic          gclk;
    logic          gate;
    logic          en_s1, en_s2;       // EN synchroniser
    state_t        st, st_d;
    logic [CW-1:0] cnt, cnt_d;
    logic          st_on;              // the state's idea of EN
    logic          busy;
    logic          release_d;          // the detectors run from the next edge

    // Kit clock gate, instantiated so that synthesis keeps it
    sky130_fd_sc_hd__dlclkp_1 u_icg (
        .CLK  (CLK),
        .GATE (gate),
        .GCLK (gclk)
    );

    // Clock enable
    // With GATE low every flop holds except the first synchroniser stage, so a runt GCLK pulse from EN
    // moving at a CLK edge can disturb only that stage.
    assign st_on = (st != S_OFF);
    assign busy  = (st == S_BIAS) || (st == S_RUN)   // a count is running
                || (en_s1 != en_s2)                  // synchroniser stages disagree
                || (en_s2 != st_on)                  // synchronised EN not yet acted on
                || (!st_on && bias_en);              // shutdown's second step pending
    assign gate  = busy || (EN != st_on);

    // EN synchroniser
    always_ff @(posedge gclk or negedge RST_N) begin
        if (!RST_N) begin
            en_s1 <= 1'b0;
            en_s2 <= 1'b0;
        end else begin
            en_s1 <= EN;
            en_s2 <= en_s1;
        end
    end

    // Next state
    always_comb begin
        st_d  = st;
        cnt_d = cnt;
        if (!en_s2) begin
            st_d = S_OFF;
        end else begin
            case (st)
                S_OFF: begin
                    // shutdown's second step first
                    if (!bias_en) begin
                        st_d  = S_BIAS;
                        cnt_d = CW'(N_BIAS - 1);
                    end
                end
                S_BIAS: begin
                    if (cnt == '0) begin
                        st_d  = S_RUN;
                        cnt_d = CW'(N_RDY - 1);
                    end else begin
                        cnt_d = cnt - 1'b1;
                    end
                end
                S_RUN: begin
                    if (cnt == '0) st_d  = S_READY;
                    else           cnt_d = cnt - 1'b1;
                end
                default: ;            // S_READY holds
            endcase
        end
    end

    // Hold release, N_LEAD edges ahead of RDY
    // The release kicks VG and VOUT, so it must settle before RDY tells the domain that VOUT is in its band.
    assign release_d = en_s2 && (st == S_READY || (st == S_RUN && cnt <= CW'(N_LEAD)));

    // State and outputs, cleared in reset
    always_ff @(posedge gclk or negedge RST_N) begin
        if (!RST_N) begin
            st       <= S_OFF;
            cnt      <= '0;
            bias_en  <= 1'b0;
            rdy      <= 1'b0;
        end else begin
            st       <= st_d;
            cnt      <= cnt_d;
            bias_en  <= (st_d != S_OFF) || st_on;   // drops one edge after OFF
            rdy      <= (st_d == S_READY);
        end
    end

    // Outputs set in reset
    always_ff @(posedge gclk or negedge RST_N) begin
        if (!RST_N) begin
            pre      <= 1'b1;
            qfg_hold <= 1'b1;
        end else begin
            pre      <= (st_d == S_OFF) || (st_d == S_BIAS);
            qfg_hold <= !release_d;
        end
    end

endmodule
