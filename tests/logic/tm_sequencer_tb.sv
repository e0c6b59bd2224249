// Self-checking testbench of tm_sequencer against a cycle model of the test-mode sequence

`timescale 1ns / 1ps

module tm_sequencer_tb;

    parameter int LEAD_CYCLES = 4;
    parameter int TAIL_CYCLES = 3;
    parameter int COOL_CYCLES = 6;

    localparam real PERIOD = 100.0;
    localparam real SETTLE = 30.0;
    localparam int PARK_EDGE = LEAD_CYCLES + 8 + TAIL_CYCLES;
    localparam int IDLE_EDGE = PARK_EDGE + 1 + COOL_CYCLES;
    localparam int WAIT_LIMIT = IDLE_EDGE + 100;
    localparam int REPORT_LIMIT = 30;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       sdi = 1'b0;
    logic       load = 1'b0;
    logic       fire = 1'b0;
    logic       busy;
    logic       park;
    logic [7:0] inj;

    tm_sequencer #(
        .LEAD_CYCLES(LEAD_CYCLES),
        .TAIL_CYCLES(TAIL_CYCLES),
        .COOL_CYCLES(COOL_CYCLES)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .sdi(sdi),
        .load(load),
        .fire(fire),
        .busy(busy),
        .park(park),
        .inj(inj)
    );

    always #(PERIOD / 2) clk = ~clk;

    int    failures = 0;
    int    checks = 0;
    string test_case = "start";

    task automatic fail(string what);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL %t [%s] %s", $realtime, test_case, what);
    endtask

    // Reference model. A playback is counted in rising edges from the one that accepts the fire
    // (age 0): park is low from age 0 until PARK_EDGE, inj[k] is up from LEAD_CYCLES + k until
    // one edge after park rises, and busy falls at IDLE_EDGE.

    logic [7:0] model_pattern = '0;
    logic       model_fire_before = 1'b0;
    int         model_age = -1;
    int         model_starts = 0;

    function automatic logic model_idle(int age);
        return age < 0 || age >= IDLE_EDGE;
    endfunction

    function automatic logic [9:0] expected(int age, logic [7:0] pattern);
        logic       want_busy;
        logic       want_park;
        logic [7:0] want_inj;

        want_busy = !model_idle(age);
        want_park = !(age >= 0 && age < PARK_EDGE);
        want_inj = '0;
        for (int k = 0; k < 8; k++)
            if (age >= LEAD_CYCLES + k && age <= PARK_EDGE)
                want_inj[k] = pattern[7 - k];
        return {want_busy, want_park, want_inj};
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_pattern <= '0;
            model_fire_before <= 1'b0;
            model_age <= -1;
        end else begin
            model_fire_before <= fire;
            if (!model_idle(model_age)) begin
                model_age <= model_age + 1;
            end else if (load) begin
                model_pattern <= {model_pattern[6:0], sdi};
            end else if (fire && !model_fire_before) begin
                model_age <= 0;
                model_starts <= model_starts + 1;
            end
        end
    end

    // outputs against the model, 1 ns after every rising edge

    logic [9:0] want;

    always @(posedge clk) begin
        #1;
        want = expected(model_age, model_pattern);
        checks++;
        if (busy !== want[9])
            fail($sformatf("busy %b, model %b (age %0d)", busy, want[9], model_age));
        if (park !== want[8])
            fail($sformatf("park %b, model %b (age %0d)", park, want[8], model_age));
        if (inj !== want[7:0])
            fail($sformatf("inj %b, model %b (age %0d)", inj, want[7:0], model_age));
    end

    // every output moves on a rising clock edge or on the reset, and only once there

    realtime last_rise = -1.0;
    realtime last_reset = -1.0;
    wire [9:0] outputs = {busy, park, inj};

    always @(posedge clk) last_rise = $realtime;
    always @(negedge rst_n) last_reset = $realtime;

    for (genvar b = 0; b < 10; b++) begin : watch
        realtime changed_at = -1.0;

        always @(outputs[b]) begin
            if ($realtime > 0.0) begin
                if ($realtime != last_rise && $realtime != last_reset)
                    fail($sformatf("output bit %0d moved between clock edges", b));
                if ($realtime == changed_at)
                    fail($sformatf("output bit %0d moved twice at one edge", b));
                changed_at = $realtime;
            end
        end
    end

    // park falls counted on the outputs, to check how often each case plays

    int park_falls = 0;

    always @(negedge park) if ($realtime > 0.0) park_falls++;

    // stimulus, moved SETTLE after each rising edge

    int starts_before;
    int falls_before;

    task automatic cycles(int count);
        repeat (count) @(posedge clk);
        #(SETTLE);
    endtask

    task automatic begin_case(string name);
        test_case = name;
        starts_before = model_starts;
        falls_before = park_falls;
    endtask

    task automatic end_case(int plays);
        if (model_starts - starts_before != plays)
            fail($sformatf("model started %0d times, the case expects %0d",
                           model_starts - starts_before, plays));
        if (park_falls - falls_before != plays)
            fail($sformatf("park fell %0d times, the case expects %0d",
                           park_falls - falls_before, plays));
    endtask

    task automatic shift_in(logic [15:0] bits, int length);
        load = 1'b1;
        for (int i = length - 1; i >= 0; i--) begin
            sdi = bits[i];
            cycles(1);
        end
        load = 1'b0;
        sdi = 1'b0;
    endtask

    task automatic fire_pulse();
        fire = 1'b1;
        cycles(1);
        fire = 1'b0;
    endtask

    task automatic wait_idle();
        cycles(1);
        for (int waited = 0; waited < WAIT_LIMIT && !(model_idle(model_age) && busy === 1'b0); waited++)
            cycles(1);
        if (!model_idle(model_age) || busy !== 1'b0) fail("still busy at the cycle limit");
        cycles(2);
    endtask

    task automatic wait_age(int age);
        for (int waited = 0; waited < WAIT_LIMIT && model_age != age; waited++)
            cycles(1);
        if (model_age != age) fail($sformatf("the model never reached age %0d", age));
    endtask

    task automatic play(string name, logic [7:0] pattern);
        begin_case(name);
        shift_in({8'h00, pattern}, 8);
        fire_pulse();
        wait_idle();
        end_case(1);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        $display("tm_sequencer_tb LEAD_CYCLES=%0d TAIL_CYCLES=%0d COOL_CYCLES=%0d",
                 LEAD_CYCLES, TAIL_CYCLES, COOL_CYCLES);

        // power-up reset
        rst_n <= 1'b0;
        cycles(3);
        #(PERIOD / 4) rst_n = 1'b1;
        cycles(2);

        // single pulses and the pile-up patterns
        play("10000000", 8'b1000_0000);
        play("00000001", 8'b0000_0001);
        play("00010000", 8'b0001_0000);
        play("11000000", 8'b1100_0000);
        play("10100000", 8'b1010_0000);
        play("00000000", 8'b0000_0000);
        play("11111111", 8'b1111_1111);

        // ten bits shifted, the last eight kept
        begin_case("ten-bit load");
        shift_in(16'b0000_0010_0001_0001, 10);
        fire_pulse();
        wait_idle();
        end_case(1);

        // reset in the middle of a pattern: park up and inj clear without a clock edge
        begin_case("reset mid-pattern");
        shift_in({8'h00, 8'b1111_1111}, 8);
        fire_pulse();
        wait_age(LEAD_CYCLES + 4);
        #10;
        if (inj === 8'h00 || park !== 1'b0)
            fail($sformatf("no playback under way before the reset (park %b, inj %b)", park, inj));
        rst_n = 1'b0;
        #1;
        if (park !== 1'b1) fail($sformatf("park %b 1 ns after reset", park));
        if (inj !== 8'h00) fail($sformatf("inj %b 1 ns after reset", inj));
        if (busy !== 1'b0) fail($sformatf("busy %b 1 ns after reset", busy));
        if ($realtime - last_rise > PERIOD - 1.0)
            fail("a clock edge passed during the reset check");
        #10 rst_n = 1'b1;
        cycles(2);
        end_case(1);

        // the reset cleared the pattern, so a fire now plays nothing
        begin_case("fire after reset, pattern cleared");
        fire_pulse();
        wait_idle();
        end_case(1);

        // fire while busy, in the lead-in, the pattern, the tail and the cool-down
        begin_case("fire while busy");
        shift_in({8'h00, 8'b1000_0000}, 8);
        fire_pulse();
        cycles(1);
        fire_pulse();
        wait_age(LEAD_CYCLES + 2);
        fire_pulse();
        wait_age(PARK_EDGE - 1);
        fire_pulse();
        wait_age(PARK_EDGE + 2);
        fire_pulse();
        wait_idle();
        end_case(1);

        // fire raised in the cool-down and held past its end
        begin_case("fire held from the cool-down");
        shift_in({8'h00, 8'b0000_0001}, 8);
        fire_pulse();
        wait_age(PARK_EDGE + 2);
        fire = 1'b1;
        wait_idle();
        cycles(4);
        fire = 1'b0;
        cycles(2);
        end_case(1);

        // load while busy leaves the pattern alone, and a second fire after the cool-down plays it again
        begin_case("load while busy");
        shift_in({8'h00, 8'b1010_0000}, 8);
        fire_pulse();
        cycles(2);
        shift_in({8'h00, 8'b0101_1111}, 8);
        wait_idle();
        fire_pulse();
        wait_idle();
        end_case(2);

        begin_case("second fire after the cool-down");
        shift_in({8'h00, 8'b1100_0000}, 8);
        fire_pulse();
        wait_idle();
        fire_pulse();
        wait_idle();
        end_case(2);

        // fire held high plays once
        begin_case("fire held high");
        shift_in({8'h00, 8'b0001_0000}, 8);
        fire = 1'b1;
        cycles(IDLE_EDGE + 10);
        fire = 1'b0;
        cycles(2);
        end_case(1);

        // fire while the pattern is still loading
        begin_case("fire while loading");
        load = 1'b1;
        sdi = 1'b1;
        cycles(3);
        fire_pulse();
        cycles(3);
        load = 1'b0;
        sdi = 1'b0;
        cycles(IDLE_EDGE);
        end_case(0);

        test_case = "end";
        if (checks < 100) fail($sformatf("only %0d cycle checks ran", checks));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
