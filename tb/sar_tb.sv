// ============================================================================
// sar_tb.sv : self-checking bench of the search around the analog loop
// ============================================================================
`timescale 1ns / 1ps

module sar_tb;

    // ------------------------------------------------------------------------
    // Loop model
    // ------------------------------------------------------------------------
    // The stage current is a line through the transistor figures at typ:
    // 3.99 mA at code 0 and 97.0 uA a code, so 6 mA falls between codes 20
    // and 21 as in the live search.
    localparam real I_ZERO_MA   = 3.99;
    localparam real LSB_MA      = 0.0970;
    localparam real TARGET_MA   = 6.0;
    localparam real PERIOD_NS   = 50.0;
    localparam real SETTLE_NS   = 150.0;
    localparam real DECISION_NS = 4.0;
    localparam int  CYCLE_LIMIT = 128;
    localparam int  TIMEOUT     = 400;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       ready = 1'b0;
    logic       comp;
    logic       inj_en = 1'b0;
    logic [5:0] code;
    logic       cal, inj_on, cal_done;

    real        reference_ma = TARGET_MA;
    real        offset_lsb   = 0.0;

    int         failures = 0;
    int         cases = 0;
    real        cycles_max = 0.0;
    real        cycles_last = 0.0;

    sar dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .ready   (ready),
        .comp    (comp),
        .inj_en  (inj_en),
        .code    (code),
        .cal     (cal),
        .inj_on  (inj_on),
        .cal_done(cal_done)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    function automatic real stage_ma(input int value);
        return I_ZERO_MA + value * LSB_MA;
    endfunction

    // The bias loop needs SETTLE_NS after a code change. Until then the
    // comparator still sees the current of the last settled code.
    logic [5:0] settled_code = 6'd32;
    realtime    code_changed = 0.0;

    always @(code) code_changed = $realtime;

    // Comparator: decides while clk is low and cal is high, holds the
    // decision through the high phase, and is low whenever cal is low. comp
    // is high while the sensed current (plus the input offset) is below the
    // reference, as in the comparator cell.
    logic decision = 1'b0;

    always @(negedge clk) begin
        if ($realtime - code_changed >= SETTLE_NS) settled_code = code;
        if (cal) begin
            #(DECISION_NS);
            decision = (stage_ma(settled_code) + offset_lsb * LSB_MA) < reference_ma;
        end
    end

    assign comp = cal & decision;

    // ------------------------------------------------------------------------
    // Checks that hold at every edge
    // ------------------------------------------------------------------------
    int monitor_errors = 0;

    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1) begin
            if (inj_on && !cal_done) begin
                monitor_errors++;
                if (monitor_errors <= 5) $display("error: inj_on high without cal_done at %0t", $time);
            end
            if (cal && cal_done) begin
                monitor_errors++;
                if (monitor_errors <= 5) $display("error: cal and cal_done both high at %0t", $time);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Expected answer
    // ------------------------------------------------------------------------
    // The search keeps a bit while comp is high, so the ideal answer is the
    // highest code whose current lies below the reference, or 0 where none
    // does.
    function automatic int ideal_code(input real threshold_ma);
        int answer = 0;
        for (int value = 0; value < 64; value++)
            if (stage_ma(value) < threshold_ma) answer = value;
        return answer;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s (reference %.4f mA, offset %+.2f LSB, code %0d, t %0t)",
                 what, reference_ma, offset_lsb, code, $time);
    endtask

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------
    // Inputs change at a phase inside the cycle, away from the rising edge.
    task automatic at_phase(input real phase_ns);
        @(posedge clk);
        #(phase_ns);
    endtask

    task automatic reset_pulse(input real phase_ns);
        at_phase(phase_ns);
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(phase_ns);
        rst_n = 1'b1;
    endtask

    // Waits for cal_done and returns the cycles since the reset release.
    task automatic wait_done(input realtime released, output real cycles, output bit done);
        done = 1'b0;
        for (int edge_count = 0; edge_count < TIMEOUT; edge_count++) begin
            @(posedge clk);
            #1;
            if (cal_done) begin
                done = 1'b1;
                break;
            end
        end
        cycles = ($realtime - 1.0 - released) / PERIOD_NS;
    endtask

    // One search from reset release, checked against the model.
    task automatic search_case(input real target_ma, input real offset, input real phase_ns,
                               input string name);
        realtime released;
        real     cycles;
        bit      done;
        int      ideal, expected, final_code;

        cases++;
        reference_ma = target_ma;
        offset_lsb   = offset;
        ready        = 1'b1;
        reset_pulse(phase_ns);
        released = $realtime;

        wait_done(released, cycles, done);
        if (!done) begin
            fail({name, ": cal_done never rose"});
            return;
        end
        cycles_last = cycles;
        if (cycles > cycles_max) cycles_max = cycles;
        if (cycles > CYCLE_LIMIT) fail($sformatf("%s: %.1f cycles", name, cycles));

        // code and flags must hold after the search
        final_code = code;
        repeat (8) begin
            @(posedge clk);
            #1;
            if (code != final_code || !cal_done || cal) begin
                fail({name, ": outputs moved after cal_done"});
                break;
            end
        end

        ideal    = ideal_code(target_ma);
        expected = ideal_code(target_ma - offset * LSB_MA);
        if (final_code != expected)
            fail($sformatf("%s: code %0d, model with offset %0d", name, final_code, expected));
        else if (final_code > ideal + 1 || final_code < ideal - 1 || (offset == 0.0 && final_code != ideal))
            fail($sformatf("%s: code %0d, ideal %0d", name, final_code, ideal));
    endtask

    // A supply fault drop_cycles after the reset release, lasting low_cycles.
    task automatic fault_case(input int drop_cycles, input int low_cycles, input real phase_ns);
        realtime released;
        real     cycles;
        bit      done;
        string   name;
        int      expected;

        name = $sformatf("fault at cycle %0d for %0d cycles", drop_cycles, low_cycles);
        cases++;
        reference_ma = TARGET_MA;
        offset_lsb   = 0.0;
        ready        = 1'b1;
        inj_en       = 1'b1;
        reset_pulse(phase_ns);

        repeat (drop_cycles) @(posedge clk);
        #(phase_ns);
        ready = 1'b0;

        // parked within the synchroniser's two cycles and one register
        repeat (3) @(posedge clk);
        #1;
        if (code != 6'd32 || cal || cal_done || inj_on)
            fail({name, ": not parked after ready fell"});

        repeat (low_cycles) @(posedge clk);
        #(phase_ns);
        ready = 1'b1;

        // parked until a new rst_n pulse, with ready back
        for (int edge_count = 0; edge_count < 200; edge_count++) begin
            @(posedge clk);
            #1;
            if (code != 6'd32 || cal || cal_done || inj_on) begin
                fail({name, ": left the parked state without rst_n"});
                break;
            end
        end

        reset_pulse(phase_ns);
        released = $realtime;
        wait_done(released, cycles, done);
        expected = ideal_code(TARGET_MA);
        if (!done) fail({name, ": no new search after rst_n"});
        else if (cycles > CYCLE_LIMIT) fail($sformatf("%s: %.1f cycles", name, cycles));
        else if (code != expected) fail($sformatf("%s: code %0d after rst_n, ideal %0d", name, code, expected));
        inj_en = 1'b0;
    endtask

    // inj_on must be low through the search and follow inj_en after cal_done,
    // exactly three edges later (two synchroniser stages and the output).
    task automatic injection_case(input real phase_ns);
        realtime released;
        real     cycles;
        bit      done;
        int      changed_at;

        cases++;
        reference_ma = TARGET_MA;
        offset_lsb   = 0.0;
        ready        = 1'b1;
        inj_en       = 1'b0;
        reset_pulse(phase_ns);
        released = $realtime;

        // toggled through the search
        fork
            forever begin
                #(3.0 * PERIOD_NS + 7.0);
                inj_en = ~inj_en;
            end
            wait_done(released, cycles, done);
        join_any
        disable fork;
        if (!done) begin
            fail("injection: cal_done never rose");
            return;
        end
        repeat (5) @(posedge clk);

        // toggled after cal_done
        for (int toggle = 0; toggle < 6; toggle++) begin
            at_phase(phase_ns);
            inj_en = ~inj_en;
            changed_at = -1;
            for (int edge_count = 1; edge_count <= 5; edge_count++) begin
                @(posedge clk);
                #1;
                if (inj_on === inj_en && changed_at < 0) changed_at = edge_count;
            end
            if (changed_at != 3)
                fail($sformatf("injection: inj_on followed inj_en after %0d edges", changed_at));
        end
        inj_en = 1'b0;
        repeat (4) @(posedge clk);
    endtask

    // inj_en already high when the search ends: inj_on rises with cal_done.
    task automatic injection_held_case(input real phase_ns);
        realtime released;
        real     cycles;
        bit      done;

        cases++;
        reference_ma = TARGET_MA;
        offset_lsb   = 0.0;
        ready        = 1'b1;
        inj_en       = 1'b1;
        reset_pulse(phase_ns);
        released = $realtime;
        wait_done(released, cycles, done);
        if (!done) fail("injection held: cal_done never rose");
        else if (!inj_on) fail("injection held: inj_on low at cal_done");
        inj_en = 1'b0;
        repeat (4) @(posedge clk);
    endtask

    // ready low at reset release: the search waits for it.
    task automatic late_ready_case(input int wait_cycles, input real phase_ns);
        realtime risen;
        real     cycles;
        bit      done;

        cases++;
        reference_ma = TARGET_MA;
        offset_lsb   = 0.0;
        ready        = 1'b0;
        reset_pulse(phase_ns);
        for (int edge_count = 0; edge_count < wait_cycles; edge_count++) begin
            @(posedge clk);
            #1;
            if (cal || cal_done || code != 6'd32) begin
                fail("late ready: search started before ready");
                break;
            end
        end
        #(phase_ns - 1.0);
        ready = 1'b1;
        risen = $realtime;
        wait_done(risen, cycles, done);
        if (!done) fail("late ready: cal_done never rose");
        else if (cycles > CYCLE_LIMIT) fail($sformatf("late ready: %.1f cycles", cycles));
        else if (code != ideal_code(TARGET_MA)) fail($sformatf("late ready: code %0d", code));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    real offsets[3]   = '{0.0, 0.45, -0.45};
    real fractions[3] = '{0.2, 0.5, 0.8};
    real phases[3]    = '{12.0, 25.0, 38.0};
    int  drops[9]     = '{1, 6, 14, 25, 40, 55, 70, 84, 100};

    initial begin
        // nominal trim at 6 mA
        search_case(TARGET_MA, 0.0, 12.0, "nominal");
        $display("nominal_code = %0d", code);
        $display("cal_cycles = %.1f", cycles_last);

        // every crossing of the DAC range, and the two ends
        for (int target = 0; target < 64; target++)
            for (int f = 0; f < 3; f++)
                for (int o = 0; o < 3; o++)
                    search_case(stage_ma(target) + fractions[f] * LSB_MA, offsets[o], phases[(target + f) % 3],
                                $sformatf("crossing %0d+%.1f", target, fractions[f]));
        for (int o = 0; o < 3; o++) begin
            search_case(stage_ma(0) - 3.0 * LSB_MA, offsets[o], 25.0, "below code 0");
            search_case(stage_ma(63) + 3.0 * LSB_MA, offsets[o], 25.0, "above code 63");
        end

        // supply faults
        foreach (drops[d]) begin
            fault_case(drops[d], 4, phases[d % 3]);
            fault_case(drops[d], 40, phases[(d + 1) % 3]);
        end

        // injection enable
        foreach (phases[p]) begin
            injection_case(phases[p]);
            injection_held_case(phases[p]);
        end

        // ready after reset release
        late_ready_case(30, 20.0);

        failures += monitor_errors;
        $display("cases = %0d", cases);
        $display("cal_cycles_max = %.1f", cycles_max);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
