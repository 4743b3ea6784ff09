// ------------------------------------------------------------
// sar_ctrl_tb.sv  sar_ctrl against the model's decisions
// ------------------------------------------------------------
`timescale 1ns / 1ps

// SLACK is the timing tolerance of every check. The gate-level run sets
// it to cover the cell delays.
module sar_ctrl_tb #(parameter real SLACK = 0.01);
    localparam real        PERIOD      = 62.5;
    localparam real        RESOLVE     = 2.0;
    localparam logic [9:0] DAC_START   = 10'b11_1111_1110;
    localparam int         WAKE_CYCLES = 64;
    localparam int         IDLE_LIMIT  = 400;
    localparam int         RUN_LIMIT   = 100000;
    localparam int         SHOWN_LIMIT = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic       outp = 1'b0;
    logic       outn;
    logic [9:0] cp, cn, code;
    logic       sample, clkc, vcm_en, valid;

    sar_ctrl dut (.*);

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition)
            passed++;
        else begin
            failed++;
            if (failed <= SHOWN_LIMIT)
                $display("FAIL at %0.2f ns: %s", $realtime, what);
            else if (failed == SHOWN_LIMIT + 1)
                $display("further failures are counted, not shown");
        end
    endtask

    // Icarus 13 gives $isunknown of a concatenation of unequal parts as
    // 1 with every bit known, so the bits are copied into one vector first.
    function automatic int unknown_bits();
        logic [33:0] outputs;
        outputs = {cp, cn, sample, clkc, vcm_en, code, valid};
        return $countbits(outputs, 1'bx, 1'bz);
    endfunction

    function automatic bit active();
        return rst_n === 1'b1 && pd === 1'b0;
    endfunction

    // ------------------------------------------------------------
    // Clock with stop, and the time-out
    // ------------------------------------------------------------
    // The time-out counts cycles: a run stops when no code has been
    // checked for IDLE_LIMIT cycles, or after RUN_LIMIT cycles in all.
    bit clock_on = 1'b1;
    int ticks = 0;
    int idle_ticks = 0;
    int rising_edges = 0;

    always #(PERIOD / 2) begin
        if (clock_on)
            clk = ~clk;
        ticks++;
        idle_ticks++;
        if (idle_ticks > 2 * IDLE_LIMIT || ticks > 2 * (RUN_LIMIT + 16 * code_in.size()))
            $fatal(1, "logic_bench: timed out after %0d cycles, %0d without a checked code",
                   ticks / 2, idle_ticks / 2);
    end

    always @(posedge clk) rising_edges++;

    // ------------------------------------------------------------
    // Model vectors
    // ------------------------------------------------------------
    int step_p [10];
    int step_n [10];
    int held_p_in [$];
    int held_n_in [$];
    int code_in [$];
    int fields [$];

    // Words of a line as integers into fields; -1 for a word that is not
    // a decimal integer of at most nine digits.
    function automatic int parse_fields(input string line);
        int   value = 0;
        int   digits = 0;
        bit   negative = 1'b0;
        bit   in_word = 1'b0;
        byte  letter;

        fields.delete();
        for (int i = 0; i <= line.len(); i++) begin
            letter = i < line.len() ? line[i] : " ";
            if (letter == " " || letter == "\t" || letter == "\n" || letter == "\r") begin
                if (in_word) begin
                    if (digits == 0)
                        return -1;
                    fields.push_back(negative ? -value : value);
                    in_word = 1'b0;
                end
            end else if (!in_word && letter == "-") begin
                in_word  = 1'b1;
                negative = 1'b1;
                value    = 0;
                digits   = 0;
            end else begin
                if (!in_word) begin
                    in_word  = 1'b1;
                    negative = 1'b0;
                    value    = 0;
                    digits   = 0;
                end
                if (letter < "0" || letter > "9" || digits == 9)
                    return -1;
                value = 10 * value + (letter - "0");
                digits++;
            end
        end
        return fields.size();
    endfunction

    task automatic read_vectors();
        string path;
        string line;
        int    file;
        int    number;

        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "logic_bench: no vector file given (+vectors=FILE)");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "logic_bench: cannot open %s", path);

        if ($fgets(line, file) == 0 || line[0] != "#")
            $fatal(1, "logic_bench: %s:1: not a comment line", path);
        if ($fgets(line, file) == 0 || parse_fields(line) != 20)
            $fatal(1, "logic_bench: %s:2: not 20 step magnitudes", path);
        for (int k = 0; k < 10; k++) begin
            step_p[k] = fields[k];
            step_n[k] = fields[10 + k];
            if (step_p[k] <= 0 || step_n[k] <= 0)
                $fatal(1, "logic_bench: %s:2: step of c%0d not positive", path, k);
        end

        number = 2;
        while ($fgets(line, file) != 0) begin
            number++;
            if (parse_fields(line) != 3 || fields[2] < 0 || fields[2] > 1023)
                $fatal(1, "logic_bench: %s:%0d: not 'held_p_uV held_n_uV code'", path, number);
            held_p_in.push_back(fields[0]);
            held_n_in.push_back(fields[1]);
            code_in.push_back(fields[2]);
        end
        $fclose(file);
        if (code_in.size() == 0)
            $fatal(1, "logic_bench: %s: no conversions", path);
    endtask

    // The file must reach both ends, both signs and the middle codes.
    task automatic check_coverage();
        bit lowest = 1'b0;
        bit highest = 1'b0;
        bit below_middle = 1'b0;
        bit above_middle = 1'b0;
        bit negative = 1'b0;
        bit positive = 1'b0;

        foreach (code_in[i]) begin
            lowest       |= code_in[i] == 0;
            highest      |= code_in[i] == 1023;
            below_middle |= code_in[i] == 511;
            above_middle |= code_in[i] == 512;
            negative     |= held_p_in[i] < held_n_in[i];
            positive     |= held_p_in[i] > held_n_in[i];
        end
        check(lowest && highest, "vectors do not reach codes 0 and 1023");
        check(below_middle && above_middle, "vectors do not reach codes 511 and 512");
        check(negative && positive, "vectors do not hold inputs of both signs");
    endtask

    // ------------------------------------------------------------
    // Comparator from the model's steps
    // ------------------------------------------------------------
    // outp takes the sign of the top-plate difference RESOLVE after clkc
    // rises and keeps it between pulses, as the output SR latch does.
    int held_p = 0;
    int held_n = 0;

    function automatic int top_plate(input logic [9:0] plates, input int held, input bit side_n);
        int level = held;
        for (int k = 0; k < 10; k++)
            if (plates[k] !== DAC_START[k])
                level += (k == 0 ? 1 : -1) * (side_n ? step_n[k] : step_p[k]);
        return level;
    endfunction

    always @(posedge clkc) begin
        #RESOLVE;
        outp = top_plate(cp, held_p, 1'b0) - top_plate(cn, held_n, 1'b1) > 0;
    end

    assign outn = ~outp;

    // ------------------------------------------------------------
    // Held inputs and codes
    // ------------------------------------------------------------
    // A conversion cut short by pd or rst_n leaves its vector to the next
    // one, so every vector is converted in turn.
    int codes_checked = 0;
    int held_vector = -1;

    always @(posedge pd or negedge rst_n) held_vector = -1;

    always @(negedge sample) if (active()) begin
        held_vector = codes_checked % code_in.size();
        held_p      = held_p_in[held_vector];
        held_n      = held_n_in[held_vector];
    end

    always @(negedge valid) if (active()) begin
        if (held_vector < 0)
            check(1'b0, "valid without a held input");
        else
            check(code === 10'(code_in[held_vector]),
                  $sformatf("held %0d uV, %0d uV gave code %0d, the model %0d",
                            held_p, held_n, code, code_in[held_vector]));
        codes_checked++;
        idle_ticks = 0;
    end

    // ------------------------------------------------------------
    // Protocol monitors
    // ------------------------------------------------------------
    bit  in_conversion = 1'b0;
    int  valids_in_conversion = 0;
    int  clkc_pulses = 0;
    int  moves [10];
    real sample_rise = 0.0;
    real sample_fall = 0.0;
    real valid_rise = 0.0;
    logic [9:0] last_cp = DAC_START;
    logic [9:0] last_cn = DAC_START;

    always @(posedge pd or negedge rst_n) in_conversion = 1'b0;

    always @(posedge sample) begin
        sample_rise = $realtime;
        if (in_conversion) begin
            check(valids_in_conversion == 1, $sformatf("%0d valid pulses in one conversion", valids_in_conversion));
            check(clkc_pulses == 11, $sformatf("%0d clkc pulses in one conversion", clkc_pulses));
            for (int k = 0; k < 10; k++)
                check(moves[k] == 1, $sformatf("c%0d moved %0d times", k, moves[k]));
        end
        valids_in_conversion = 0;
        clkc_pulses = 0;
        foreach (moves[k]) moves[k] = 0;
        in_conversion = active();
        #SLACK;
        check(cp === DAC_START && cn === DAC_START, "DAC not at its start state in sampling");
    end

    always @(negedge sample) if (active()) begin
        sample_fall = $realtime;
        check(clk === 1'b0, "sample did not fall on a falling clk edge");
        if (in_conversion)
            check(sample_fall - sample_rise > 3.5 * PERIOD - SLACK
                  && sample_fall - sample_rise < 3.5 * PERIOD + SLACK, "sample not high for 3.5 cycles");
    end

    always @(cp or cn) begin
        for (int k = 0; k < 10; k++)
            if (active() && !sample && (cp[k] !== last_cp[k] || cn[k] !== last_cn[k])) begin
                moves[k]++;
                check(in_conversion, $sformatf("c%0d moved outside a conversion", k));
                check(clk === 1'b0 && $realtime - sample_fall > (k + 1) * PERIOD - SLACK
                      && $realtime - sample_fall < (k + 1) * PERIOD + SLACK,
                      $sformatf("c%0d moved out of its cycle", k));
                check(cp[k] ^ cn[k], $sformatf("c%0d moved on both sides", k));
            end
        last_cp = cp;
        last_cn = cn;
    end

    always @(posedge clkc) begin
        clkc_pulses++;
        #SLACK;
        check(clk === 1'b1 && !sample && in_conversion, "clkc high outside a decision");
    end

    always @(negedge clk) begin
        #SLACK;
        check(clkc === 1'b0, "clkc high while clk low");
    end

    always @(posedge valid) begin
        check(in_conversion, "valid outside a conversion");
        if (valid_rise > 0.0)
            check($realtime - valid_rise > 16 * PERIOD - SLACK
                  && $realtime - valid_rise < 16 * PERIOD + SLACK, "valid not every 16 cycles");
        valid_rise = $realtime;
        valids_in_conversion++;
    end

    always @(negedge vcm_en) valid_rise = 0.0;

    always @(negedge valid) if (active())
        check($realtime - valid_rise > PERIOD - SLACK && $realtime - valid_rise < PERIOD + SLACK,
              "valid not high for exactly one cycle");

    always @(posedge clk)
        if ($realtime > 1.0)
            check(unknown_bits() == 0, "output unknown");

    // ------------------------------------------------------------
    // Stimulus tasks
    // ------------------------------------------------------------
    typedef enum {RUNNING_HIGH, RUNNING_LOW, STOPPED_HIGH, STOPPED_LOW} clock_mode_t;

    function automatic string signal_name(input bit use_pd);
        return use_pd ? "pd" : "rst_n";
    endfunction

    task automatic check_idle(input string when);
        check(unknown_bits() == 0 && vcm_en === 1'b0 && sample === 1'b0 && clkc === 1'b0
              && valid === 1'b0 && cp === DAC_START && cn === DAC_START && code === 10'd0,
              {"outputs not in the power-down state ", when});
    endtask

    task automatic assert_clear(input bit use_pd, input string when);
        if (use_pd)
            pd = 1'b1;
        else
            rst_n = 1'b0;
        #SLACK;
        check_idle({"at once after ", signal_name(use_pd), " ", when});
    endtask

    // Conversions checked against the file from the present one on
    task automatic convert(input int count);
        int target = codes_checked + count;
        wait (codes_checked >= target);
    endtask

    // vcm_en rises on the second rising edge after the release, and the
    // first sample rises 64 cycles after vcm_en.
    task automatic wake_up(input int edges_at_release, input string after);
        real vcm_rise;

        @(posedge vcm_en);
        check(rising_edges - edges_at_release == 2,
              $sformatf("vcm_en rose %0d rising edges after the release of %s",
                        rising_edges - edges_at_release, after));
        vcm_rise = $realtime;
        @(posedge sample);
        check($realtime - vcm_rise > WAKE_CYCLES * PERIOD - SLACK
              && $realtime - vcm_rise < WAKE_CYCLES * PERIOD + SLACK,
              $sformatf("first sample %0.1f ns after vcm_en, after %s", $realtime - vcm_rise, after));
    endtask

    task automatic release_clear(input string after);
        int edges = rising_edges;
        rst_n = 1'b1;
        pd    = 1'b0;
        wake_up(edges, after);
    endtask

    // Asserts pd or rst_n in one cycle and phase of the conversion that
    // starts now, with clk running or stopped there, then wakes up again.
    task automatic interrupt(input bit use_pd, input int cycle, input clock_mode_t mode);
        bit    high = mode == RUNNING_HIGH || mode == STOPPED_HIGH;
        bit    stopped = mode == STOPPED_HIGH || mode == STOPPED_LOW;
        string when;
        int    edges;

        when = $sformatf("in cycle %0d, clk %s %s", cycle, stopped ? "stopped" : "running",
                         high ? "high" : "low");
        #(cycle * PERIOD + (high ? PERIOD / 4 : 3 * PERIOD / 4));
        check(sample === (cycle < 3 || (cycle == 3 && high)), {"sample wrong before the clear ", when});
        check(clkc === (cycle >= 4 && cycle <= 14 && high), {"clkc wrong before the clear ", when});
        check(valid === (cycle == 15), {"valid wrong before the clear ", when});

        if (stopped) begin
            clock_on = 1'b0;
            #(2 * PERIOD);
            check(clk === high, {"clk not stopped ", when});
        end
        assert_clear(use_pd, when);
        #(2 * PERIOD);
        check_idle({"while held ", when});

        // Stopped clk: half the cases release before it restarts.
        if (stopped && cycle % 2 == 0) begin
            edges = rising_edges;
            rst_n = 1'b1;
            pd    = 1'b0;
            #(3 * PERIOD);
            check_idle({"after the release with clk stopped ", when});
            clock_on = 1'b1;
            wake_up(edges, {signal_name(use_pd), " ", when});
        end else begin
            clock_on = 1'b1;
            #(3 * PERIOD);
            check_idle({"while held with clk running ", when});
            release_clear({signal_name(use_pd), " ", when});
        end
    endtask

    // Asserts pd or rst_n a number of rising edges after a release, in the
    // synchroniser or the wake-up count.
    task automatic interrupt_wake_up(input bit use_pd, input int edges, input bit high);
        string when;
        int    released;

        when = $sformatf("%0d rising edges after a release, clk %s", edges, high ? "high" : "low");
        #(PERIOD / 4);
        assert_clear(use_pd, "before a wake-up");
        #(2 * PERIOD);
        released = rising_edges;
        rst_n = 1'b1;
        pd    = 1'b0;
        wait (rising_edges == released + edges);
        #(high ? PERIOD / 4 : 3 * PERIOD / 4);
        check(vcm_en === (edges >= 2) && sample === 1'b0, {"wrong wake-up state ", when});
        assert_clear(use_pd, when);
        #(3 * PERIOD);
        check_idle({"while held ", when});
        release_clear({signal_name(use_pd), " ", when});
    endtask

    // ------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------
    int expected_codes;

    // rst_n starts high and falls at 1 ns, so the clear is an event
    initial begin
        read_vectors();
        check_coverage();

        #1;
        assert_clear(1'b0, "at power-up");
        #(5 * PERIOD);
        release_clear("rst_n at power-up");

        // every vector once
        convert(code_in.size());
        expected_codes = code_in.size();

        // pd and rst_n in every cycle of a conversion
        for (int signal = 0; signal < 2; signal++)
            for (int mode = RUNNING_HIGH; mode <= STOPPED_LOW; mode++)
                for (int cycle = 0; cycle < 16; cycle++) begin
                    interrupt(signal == 0, cycle, clock_mode_t'(mode));
                    convert(2);
                    expected_codes += 2;
                end

        // pd and rst_n in every cycle of the wake-up
        for (int signal = 0; signal < 2; signal++)
            for (int edges = 0; edges <= WAKE_CYCLES + 1; edges++) begin
                interrupt_wake_up(signal == 0, edges, edges % 2 == 0);
                convert(1);
                expected_codes += 1;
            end

        // rst_n and pd overlapping, released in either order
        #(PERIOD / 4);
        assert_clear(1'b0, "before pd");
        assert_clear(1'b1, "with rst_n low");
        rst_n = 1'b1;
        #(3 * PERIOD);
        check_idle("with pd high after the release of rst_n");
        release_clear("pd after rst_n");
        convert(1);
        #(PERIOD / 4);
        assert_clear(1'b1, "before rst_n");
        assert_clear(1'b0, "with pd high");
        pd = 1'b0;
        #(3 * PERIOD);
        check_idle("with rst_n low after the release of pd");
        release_clear("rst_n after pd");
        convert(1);
        expected_codes += 2;

        // The next sample rise checks the last conversion's pulses.
        #(PERIOD / 4);
        check(codes_checked == expected_codes,
              $sformatf("%0d codes checked, %0d expected", codes_checked, expected_codes));
        $display("logic_bench: %0d codes from %0d vectors, %0d cycles", codes_checked, code_in.size(), ticks / 2);
        $display("logic_bench: %0d checks, %0d failures", passed + failed, failed);
        $finish;
    end
endmodule
