// ------------------------------------------------------------
// sar_ctrl.sv  BSS conversion and power-down control
// ------------------------------------------------------------

// Glitch-free clock gate, an active-low latch and an AND. The latch
// clears at once with clear_n, so the gated clock drops even when clk
// is stopped high.
module sar_clock_gate (
    input  logic clk,
    input  logic clear_n,
    input  logic enable,
    output logic gated
);
    logic enable_latched;

`ifdef SYNTHESIS
    // read_slang folds the clear into the latch enable, so synthesis gets
    // the kit's resettable latch by name.
    sky130_fd_sc_hd__dlrtn_1 latch (
        .D       (enable),
        .GATE_N  (clk),
        .RESET_B (clear_n),
        .Q       (enable_latched)
    );

    sky130_fd_sc_hd__and2_1 gate (
        .A (clk),
        .B (enable_latched),
        .X (gated)
    );
`else
    always_latch
        if (!clear_n)
            enable_latched = 1'b0;
        else if (!clk)
            enable_latched = enable;

    assign gated = clk & enable_latched;
`endif
endmodule

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       outp,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic       outn,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [9:0] cp,
    output logic [9:0] cn,
    output logic       sample,
    output logic       clkc,
    output logic       vcm_en,
    output logic [9:0] code,
    output logic       valid
);
    // ------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------
    localparam logic [9:0] DAC_START  = 10'b11_1111_1110;
    localparam int         WAKE_LAST  = 63;
    localparam logic [3:0] FIRST_STEP = 4'd4;
    localparam logic [3:0] LAST_STEP  = 4'd14;

    // ------------------------------------------------------------
    // Asynchronous clear, synchronous release
    // ------------------------------------------------------------
    logic       clear_n;
    logic [1:0] release_sync;

    assign clear_n = rst_n & ~pd;

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign vcm_en = release_sync[1];

    // Only the synchroniser sees the raw release. Every other register
    // keeps its clear value until vcm_en rises, so its own release can
    // fall anywhere in the clock period.

    // ------------------------------------------------------------
    // Wake-up count and conversion cycle
    // ------------------------------------------------------------
    logic [5:0] wake_count;
    logic       running;
    logic       start;
    logic [3:0] cycle;

    assign start = vcm_en & ~running & (wake_count == 6'(WAKE_LAST));

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) begin
            wake_count <= '0;
            running    <= 1'b0;
            cycle      <= '0;
        end else if (running) begin
            cycle <= cycle + 4'd1;
        end else if (start) begin
            running <= 1'b1;
        end else if (vcm_en) begin
            wake_count <= wake_count + 6'd1;
        end

    // ------------------------------------------------------------
    // Next-cycle enables
    // ------------------------------------------------------------
    // Each enable is valid one cycle ahead, because the clock gates
    // latch it in the low phase before the pulse it opens.
    logic track_next;
    logic compare_next;
    logic decision_next;
    logic code_next;

    assign track_next    = start | (running & (cycle == 4'd15 || cycle <= 4'd1));
    assign compare_next  = running & (cycle >= FIRST_STEP - 4'd1) & (cycle <= LAST_STEP - 4'd1);
    assign decision_next = compare_next | (running & (cycle == 4'd15));
    assign code_next     = running & (cycle == LAST_STEP);

    // ------------------------------------------------------------
    // Sampling window
    // ------------------------------------------------------------
    // track covers the rising edge of cycle 0 to that of cycle 3, and
    // track_hold, one half cycle later, carries sample to the falling
    // edge in cycle 3 without a gap.
    logic track;
    logic track_hold;

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n)
            track <= 1'b0;
        else
            track <= track_next;

    always_ff @(negedge clk or negedge clear_n)
        if (!clear_n)
            track_hold <= 1'b0;
        else
            track_hold <= track;

    assign sample = track | track_hold;

    // ------------------------------------------------------------
    // Clock gates
    // ------------------------------------------------------------
    logic decision_clock;
    logic code_clock;

    sar_clock_gate compare_gate (
        .clk     (clk),
        .clear_n (clear_n),
        .enable  (compare_next),
        .gated   (clkc)
    );

    sar_clock_gate decision_gate (
        .clk     (clk),
        .clear_n (clear_n),
        .enable  (decision_next),
        .gated   (decision_clock)
    );

    sar_clock_gate code_gate (
        .clk     (clk),
        .clear_n (clear_n),
        .enable  (code_next),
        .gated   (code_clock)
    );

    // ------------------------------------------------------------
    // Decisions and capacitor moves
    // ------------------------------------------------------------
    // A set bit of moved_p or moved_n marks a capacitor that has left its
    // start state, so these registers also hold decisions d0 to d9. The
    // clear edge falls in cycle 0, while sample still forces the start
    // state at the outputs. outn is left unused, so a comparator that
    // shows both outputs equal can never move both sides.
    logic [9:0]  moved_p;
    logic [9:0]  moved_n;
    logic        last_decision;
    logic [3:0]  step;
    logic [10:0] decision;

    assign step = cycle - FIRST_STEP;

    always_ff @(negedge decision_clock or negedge clear_n)
        if (!clear_n) begin
            moved_p       <= '0;
            moved_n       <= '0;
            last_decision <= 1'b0;
        end else if (cycle == 4'd0) begin
            moved_p <= '0;
            moved_n <= '0;
        end else if (cycle == LAST_STEP) begin
            last_decision <= outp;
        end else if (step == 4'd0) begin
            moved_p[0] <= ~outp;
            moved_n[0] <= outp;
        end else if (step <= 4'd9) begin
            moved_p[step] <= outp;
            moved_n[step] <= ~outp;
        end

    assign cp = DAC_START ^ (moved_p & {10{~sample}});
    assign cn = DAC_START ^ (moved_n & {10{~sample}});

    assign decision = {last_decision, moved_p[9:1], moved_n[0]};

    // ------------------------------------------------------------
    // Code weights and output register
    // ------------------------------------------------------------
    logic [9:0] result;

    assign result = (decision[0]  ? 10'd480 : 10'd0)
                  + (decision[1]  ? 10'd256 : 10'd0)
                  + (decision[2]  ? 10'd128 : 10'd0)
                  + (decision[3]  ? 10'd64  : 10'd0)
                  + (decision[4]  ? 10'd32  : 10'd0)
                  + (decision[5]  ? 10'd32  : 10'd0)
                  + (decision[6]  ? 10'd16  : 10'd0)
                  + (decision[7]  ? 10'd8   : 10'd0)
                  + (decision[8]  ? 10'd4   : 10'd0)
                  + (decision[9]  ? 10'd2   : 10'd0)
                  + (decision[10] ? 10'd1   : 10'd0);

    always_ff @(posedge code_clock or negedge clear_n)
        if (!clear_n)
            code <= '0;
        else
            code <= result;

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n)
            valid <= 1'b0;
        else
            valid <= code_next;
endmodule
