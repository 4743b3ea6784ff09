// ------------------------------------------------------------
// sar_ctrl_reset_tb.sv  unknown sar_ctrl outputs after a clear
// ------------------------------------------------------------
`timescale 1ns / 1ps

module sar_ctrl_reset_tb #(parameter real SLACK = 0.01);
    localparam real PERIOD      = 62.5;
    localparam int  SEED        = 1021;
    localparam int  LAST_EDGE   = 97;
    localparam int  DEPOSITS    = 48;
    localparam int  RUN_LIMIT   = 60000;
    localparam int  SHOWN_LIMIT = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic       outp = 1'b0;
    logic       outn;
    logic [9:0] cp, cn, code;
    logic       sample, clkc, vcm_en, valid;

    sar_ctrl dut (.*);

    int seed = SEED;
    int checks = 0;
    int unknown = 0;
    int shown = 0;

    function automatic int draw(input int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // ------------------------------------------------------------
    // Unknown output bits
    // ------------------------------------------------------------
    // Icarus 13 gives $isunknown of a concatenation of unequal parts as
    // 1 with every bit known, so the bits are copied into one vector first.
    function automatic int unknown_bits();
        logic [33:0] outputs;
        outputs = {cp, cn, sample, clkc, vcm_en, code, valid};
        return $countbits(outputs, 1'bx, 1'bz);
    endfunction

    task automatic check_known(input string when);
        int found = unknown_bits();
        checks++;
        unknown += found;
        if (found != 0 && shown < SHOWN_LIMIT) begin
            shown++;
            $display("UNKNOWN at %0.2f ns, %0d bits %s: cp %b cn %b sample %b clkc %b vcm_en %b code %b valid %b",
                     $realtime, found, when, cp, cn, sample, clkc, vcm_en, code, valid);
        end
    endtask

    // ------------------------------------------------------------
    // Clock with stop, and the time-out
    // ------------------------------------------------------------
    bit clock_on = 1'b1;
    int ticks = 0;
    int rising_edges = 0;

    always #(PERIOD / 2) begin
        if (clock_on)
            clk = ~clk;
        ticks++;
        if (ticks > 2 * RUN_LIMIT)
            $fatal(1, "logic_reset: timed out after %0d cycles", RUN_LIMIT);
    end

    always @(posedge clk) rising_edges++;

    // Every clk edge after the first clear is checked an eighth of a period
    // on, clear of the clears and releases, except while a deposit stands.
    bit armed = 1'b0;

    always @(clk) begin
        #(PERIOD / 8);
        if (armed)
            check_known($sformatf("after a clk %s edge", clk ? "rising" : "falling"));
    end

    // ------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------
    always @(posedge clkc) begin
        #2.0;
        outp = draw(2);
    end

    assign outn = ~outp;

    // ------------------------------------------------------------
    // Clear and release
    // ------------------------------------------------------------
    bit use_pd;
    bit stopped;
    bit stop_high;

    task automatic assert_clear(input string when);
        if (use_pd)
            pd = 1'b1;
        else
            rst_n = 1'b0;
        armed = 1'b1;
        #SLACK;
        check_known({"at once after the clear ", when});
    endtask

    // Asserts the clear in the high or low phase of the present cycle, or
    // with clk stopped in the run's phase, and holds it.
    task automatic clear_here(input bit high, input string when);
        #(high ? PERIOD / 4 : 3 * PERIOD / 4);
        if (stopped) begin
            clock_on = 1'b0;
            #(2 * PERIOD);
        end
        assert_clear(when);
        #(2 * PERIOD);
        check_known({"while the clear is held ", when});
        clock_on = 1'b1;
        #(3 * PERIOD);
        check_known({"while the clear is held with clk running ", when});
    endtask

    // The release falls a quarter, a half or three quarters into a cycle,
    // or on its rising edge, or in the run's phase with clk stopped.
    task automatic release_clear(input int phase, input bit with_clock_stopped);
        @(posedge clk);
        if (with_clock_stopped) begin
            #(stop_high ? PERIOD / 4 : 3 * PERIOD / 4);
            clock_on = 1'b0;
            #(2 * PERIOD);
        end else
            #(phase * PERIOD / 4);
        rst_n = 1'b1;
        pd    = 1'b0;
        if (with_clock_stopped) begin
            #SLACK;
            check_known("at once after the release with clk stopped");
            #(2 * PERIOD);
            check_known("after the release with clk stopped");
            clock_on = 1'b1;
        end
    endtask

    task automatic wait_edges(input int edges);
        int start = rising_edges;
        wait (rising_edges == start + edges);
    endtask

    // ------------------------------------------------------------
    // Deposited register states
    // ------------------------------------------------------------
    // The deposits name the RTL's registers, so the gate netlist's run
    // leaves them out.
`ifndef GATE_NETLIST
    // Each bit is unknown with a share of x_share in 8, else random.
    function automatic logic [15:0] random_state(input int x_share);
        logic [15:0] value;
        for (int i = 0; i < 16; i++)
            value[i] = draw(8) < x_share ? 1'bx : 1'(draw(2));
        return value;
    endfunction

    task automatic deposit(input int x_share);
        armed = 1'b0;
        dut.release_sync                 = random_state(x_share);
        dut.wake_count                   = random_state(x_share);
        dut.running                      = random_state(x_share);
        dut.cycle                        = random_state(x_share);
        dut.track                        = random_state(x_share);
        dut.track_hold                   = random_state(x_share);
        dut.moved_p                      = random_state(x_share);
        dut.moved_n                      = random_state(x_share);
        dut.last_decision                = random_state(x_share);
        dut.code                         = random_state(x_share);
        dut.valid                        = random_state(x_share);
        dut.compare_gate.enable_latched  = random_state(x_share);
        dut.decision_gate.enable_latched = random_state(x_share);
        dut.code_gate.enable_latched     = random_state(x_share);
    endtask
`endif

    // ------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------
    string clear_name;
    string clock_name;
    int    events = 0;

    // The clearing input and the clk state at each clear come from the
    // command line, one run for each pair.
    initial begin
        if (!$value$plusargs("clear=%s", clear_name) || !(clear_name == "rst_n" || clear_name == "pd"))
            $fatal(1, "logic_reset: +clear=rst_n or +clear=pd is needed");
        if (!$value$plusargs("clock=%s", clock_name)
            || !(clock_name == "running" || clock_name == "high" || clock_name == "low"))
            $fatal(1, "logic_reset: +clock=running, high or low is needed");
        use_pd    = clear_name == "pd";
        stopped   = clock_name != "running";
        stop_high = clock_name == "high";

        // power-up, every register unknown
        if (stopped) begin
            clock_on = 1'b0;
            clk      = stop_high;
        end
        #1;
        assert_clear("at power-up");
        #(2 * PERIOD);
        check_known("while the clear is held at power-up");
        clock_on = 1'b1;
        #(3 * PERIOD);
        check_known("while the clear is held at power-up with clk running");
        release_clear(1, 1'b0);
        events++;

        // every cycle and phase of the wake-up and two conversions
        for (int edges = 0; edges <= LAST_EDGE; edges++)
            for (int high = 1; high >= 0; high--)
                if (!stopped || high == stop_high) begin
                    wait_edges(edges);
                    clear_here(high, $sformatf("%0d rising edges after a release, clk %s",
                                               edges, high ? "high" : "low"));
                    release_clear((edges + high) % 4, stopped && edges % 8 == 0);
                    events++;
                end

`ifndef GATE_NETLIST
        // deposited states, the first wholly unknown
        for (int i = 0; i < DEPOSITS; i++) begin
            wait_edges(draw(LAST_EDGE + 1));
            #(draw(4) * PERIOD / 4 + 3 * PERIOD / 16);
            deposit(i == 0 ? 8 : i % 8);
            wait_edges(1 + draw(3));
            clear_here(stopped ? stop_high : draw(2), $sformatf("after deposit %0d", i));
            release_clear(i % 4, 1'b0);
            events++;
        end
`endif

        // a conversion after the last release
        wait_edges(LAST_EDGE);
        $display("logic_reset: clear by %s, clk %s, %0d clears", clear_name, clock_name, events);
        $display("logic_reset: %0d checks, %0d unknown output bits", checks, unknown);
        $finish;
    end
endmodule
