// ------------------------------------------------------------
// sar_ctrl_tb.sv  self-checking testbench of sar_ctrl
// ------------------------------------------------------------
`timescale 1ns / 1ps

// SLACK is the timing tolerance of every check. The gate-level run sets
// it to cover the cell delays.
module sar_ctrl_tb #(parameter real SLACK = 0.01);
    localparam real        PERIOD    = 62.5;
    localparam logic [9:0] DAC_START = 10'b11_1111_1110;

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
            $display("FAIL at %0.2f ns: %s", $realtime, what);
        end
    endtask

    // Icarus 13 gives $isunknown of a concatenation of unequal parts as 1
    // with every bit known, so the reduction XOR is used instead.
    function automatic bit outputs_known();
        return (^{cp, cn, sample, clkc, vcm_en, code, valid}) !== 1'bx;
    endfunction

    // ------------------------------------------------------------
    // Clock with stop
    // ------------------------------------------------------------
    bit clock_on = 1'b1;

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // ------------------------------------------------------------
    // Comparator model
    // ------------------------------------------------------------
    // The residue is in quarter LSB. One unit moved by vref is 2 LSB,
    // and c9 moves half a unit, to vcm.
    int input_live = 2;
    int input_held = 2;

    function automatic int units(input int k);
        case (k)
            0:       return 120;
            1:       return 64;
            2:       return 32;
            3:       return 16;
            4, 5:    return 8;
            6:       return 4;
            7:       return 2;
            default: return 1;
        endcase
    endfunction

    function automatic int level(input logic [9:0] plates, input int k);
        if (k == 9)
            return plates[9] ? 2 : 1;
        return plates[k] ? 2 : 0;
    endfunction

    function automatic int residue();
        int sum = input_held;
        for (int k = 0; k < 10; k++)
            sum += 4 * units(k) * ((level(cp, k) - level(DAC_START, k))
                                 - (level(cn, k) - level(DAC_START, k)));
        return sum;
    endfunction

    always @(negedge sample) input_held = input_live;

    always @(posedge clkc) outp <= residue() > 0;

    assign outn = ~outp;

    function automatic int expected_code(input int quarter_lsb);
        int shifted = quarter_lsb + 2048;
        if (shifted < 0)
            return 0;
        if (shifted / 4 > 1023)
            return 1023;
        return shifted / 4;
    endfunction

    // ------------------------------------------------------------
    // Protocol monitors
    // ------------------------------------------------------------
    bit   monitoring = 1'b0;
    int   codes_seen = 0;
    int   valids_in_conversion = 0;
    int   clkc_pulses = 0;
    int   moves [10];
    real  sample_rise = 0.0;
    real  sample_fall = 0.0;
    real  valid_rise = 0.0;
    logic [9:0] last_cp = DAC_START;
    logic [9:0] last_cn = DAC_START;

    always @(posedge sample) begin
        sample_rise = $realtime;
        #SLACK;
        check(cp === DAC_START && cn === DAC_START, "DAC not at its start state in sampling");
        if (monitoring) begin
            check(valids_in_conversion == 1, $sformatf("%0d valid pulses in one conversion", valids_in_conversion));
            check(clkc_pulses == 11, $sformatf("%0d clkc pulses in one conversion", clkc_pulses));
            for (int k = 0; k < 10; k++)
                check(moves[k] == 1, $sformatf("c%0d moved %0d times", k, moves[k]));
        end
        valids_in_conversion = 0;
        clkc_pulses = 0;
        foreach (moves[k]) moves[k] = 0;
    end

    always @(negedge sample) begin
        sample_fall = $realtime;
        if (rst_n && !pd)
            check(clk === 1'b0, "sample did not fall on a falling clk edge");
        if (monitoring && rst_n && !pd)
            check(sample_fall - sample_rise > 3.5 * PERIOD - SLACK
                  && sample_fall - sample_rise < 3.5 * PERIOD + SLACK, "sample not high for 3.5 cycles");
    end

    always @(cp or cn) begin
        for (int k = 0; k < 10; k++)
            if (rst_n && !pd && !sample && (cp[k] !== last_cp[k] || cn[k] !== last_cn[k])) begin
                moves[k]++;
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
        check(clk === 1'b1 && !sample, "clkc high outside a decision");
    end

    always @(negedge clk) begin
        #SLACK;
        check(clkc === 1'b0, "clkc high while clk low");
    end

    always @(posedge valid) begin
        if (valid_rise > 0.0)
            check($realtime - valid_rise > 16 * PERIOD - SLACK
                  && $realtime - valid_rise < 16 * PERIOD + SLACK, "valid not every 16 cycles");
        valid_rise = $realtime;
        valids_in_conversion++;
    end

    always @(negedge vcm_en) valid_rise = 0.0;

    always @(negedge valid) if (rst_n && !pd) begin
        check($realtime - valid_rise > PERIOD - SLACK && $realtime - valid_rise < PERIOD + SLACK,
              "valid not high for exactly one cycle");
        check(code === 10'(expected_code(input_held)),
              $sformatf("input %0d/4 LSB gave code %0d, expected %0d",
                        input_held, code, expected_code(input_held)));
        codes_seen++;
    end

    always @(posedge clk)
        if ($realtime > 1.0)
            check(outputs_known(), "output unknown");

    // ------------------------------------------------------------
    // Stimulus tasks
    // ------------------------------------------------------------
    task automatic convert(input int quarter_lsb);
        @(posedge sample);
        input_live = quarter_lsb;
        @(posedge valid);
        @(negedge valid);
    endtask

    task automatic wake_up();
        real vcm_rise;
        @(posedge vcm_en);
        vcm_rise = $realtime;
        @(posedge sample);
        check($realtime - vcm_rise > 64 * PERIOD - SLACK && $realtime - vcm_rise < 64 * PERIOD + SLACK,
              $sformatf("first sample %0.1f ns after vcm_en", $realtime - vcm_rise));
        monitoring = 1'b0;
        @(posedge sample);
        monitoring = 1'b1;
    endtask

    task automatic check_idle(input string when);
        check(vcm_en === 1'b0 && sample === 1'b0 && clkc === 1'b0 && valid === 1'b0
              && cp === DAC_START && cn === DAC_START && code === 10'd0,
              {"outputs not in the power-down state ", when});
    endtask

    // Stops clk some cycles after a sample rise, either just after a
    // rising edge (clk high) or just after a falling one (clk low).
    task automatic stop_clock(input int cycles, input bit high);
        @(posedge sample);
        repeat (cycles) @(posedge clk);
        if (!high)
            @(negedge clk);
        #1;
        clock_on = 1'b0;
        #(3 * PERIOD);
    endtask

    task automatic start_clock();
        clock_on = 1'b1;
    endtask

    // ------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------
    int inputs [10] = '{-2046, 2046, 2, -2, 6, -798, 309, -1378, 1203, 4000};

    // rst_n starts high and falls at 1 ns, so the clear is an event
    initial begin
        #1;
        rst_n = 1'b0;
        #SLACK;
        check(outputs_known(), "output unknown in reset");
        check_idle("in reset");
        #(5 * PERIOD);
        rst_n = 1'b1;
        wake_up();

        foreach (inputs[i])
            convert(inputs[i]);

        // pd with clk stopped high in decision d2, clkc high
        stop_clock(6, 1'b1);
        check(clkc === 1'b1, "clkc low before pd in a decision");
        monitoring = 1'b0;
        pd = 1'b1;
        #SLACK;
        check_idle("after pd with clk stopped high");
        #(4 * PERIOD);
        pd = 1'b0;
        #(4 * PERIOD);
        check_idle("after pd release with clk stopped");
        start_clock();
        wake_up();
        convert(-998);
        convert(1001);

        // pd with clk stopped low in sampling
        stop_clock(1, 1'b0);
        check(sample === 1'b1 && vcm_en === 1'b1, "not sampling before pd");
        monitoring = 1'b0;
        pd = 1'b1;
        #SLACK;
        check_idle("after pd with clk stopped low");
        start_clock();
        #(8 * PERIOD);
        check_idle("while pd is high with clk running");
        pd = 1'b0;
        wake_up();
        convert(50);

        // rst_n with clk stopped high in cycle 15, valid high
        stop_clock(15, 1'b1);
        check(valid === 1'b1, "valid low in cycle 15");
        monitoring = 1'b0;
        rst_n = 1'b0;
        #SLACK;
        check_idle("after rst_n with clk stopped high");
        start_clock();
        #(4 * PERIOD);
        rst_n = 1'b1;
        wake_up();
        convert(-1);
        convert(1);

        $display("sar_ctrl_tb: %0d codes checked", codes_seen);
        $display("sar_ctrl_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "sar_ctrl_tb failed");
        $finish;
    end

    initial begin
        #(2e6);
        $fatal(1, "sar_ctrl_tb timed out");
    end
endmodule
