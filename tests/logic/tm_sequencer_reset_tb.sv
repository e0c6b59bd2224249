// Reset test of tm_sequencer: no output may be x or z once rst_n is low

`timescale 1ns / 1ps

module tm_sequencer_reset_tb;

    localparam real PERIOD = 100.0;
    localparam real SAMPLE = 5.0;

    // one sequencer whose inputs start unknown, one whose inputs start at 0
    logic       clk;
    logic       rst_n;
    logic       sdi_x, load_x, fire_x;
    logic       sdi_0 = 1'b0;
    logic       load_0 = 1'b0;
    logic       fire_0 = 1'b0;
    logic       busy_x, park_x, busy_0, park_0;
    logic [7:0] inj_x, inj_0;

    tm_sequencer dut_x (
        .clk(clk), .rst_n(rst_n), .sdi(sdi_x), .load(load_x), .fire(fire_x),
        .busy(busy_x), .park(park_x), .inj(inj_x)
    );

    tm_sequencer dut_0 (
        .clk(clk), .rst_n(rst_n), .sdi(sdi_0), .load(load_0), .fire(fire_0),
        .busy(busy_0), .park(park_0), .inj(inj_0)
    );

    wire [9:0] outputs_x = {busy_x, park_x, inj_x};
    wire [9:0] outputs_0 = {busy_0, park_0, inj_0};

    int unknowns = 0;
    int samples = 0;
    string phase = "time 0";

    task automatic check(string where);
        samples++;
        if ($isunknown(outputs_x)) begin
            unknowns++;
            if (unknowns <= 20) $display("UNKNOWN %t [%s] inputs x: %b", $realtime, where, outputs_x);
        end
        if ($isunknown(outputs_0)) begin
            unknowns++;
            if (unknowns <= 20) $display("UNKNOWN %t [%s] inputs 0: %b", $realtime, where, outputs_0);
        end
    endtask

    // every SAMPLE from 1 ps on, and at every output event
    initial begin
        #0.001;
        forever begin
            check(phase);
            #(SAMPLE);
        end
    end

    always @(outputs_x or outputs_0) if ($realtime > 0.0) check({phase, ", output event"});

    // the clock stays unknown for the first 20 ns
    initial begin
        #20 clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    task automatic cycles(int count);
        repeat (count) @(posedge clk);
        #30;
    endtask

    task automatic drive(logic sdi, logic load, logic fire);
        {sdi_x, load_x, fire_x} = {sdi, load, fire};
        {sdi_0, load_0, fire_0} = {sdi, load, fire};
    endtask

    task automatic reset_now(string where);
        phase = where;
        rst_n = 1'b0;
        #0.001;
        check({where, ", at once"});
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // asserted at time 0, after every process has started
        rst_n <= 1'b0;
        cycles(5);

        phase = "running";
        drive(1'b0, 1'b0, 1'b0);
        cycles(1);
        rst_n = 1'b1;
        cycles(2);

        drive(1'b1, 1'b1, 1'b0);
        cycles(8);
        drive(1'b0, 1'b0, 1'b1);
        cycles(1);
        drive(1'b0, 1'b0, 1'b0);
        cycles(36);

        // mid-pattern, with the inputs turned unknown while reset is low
        reset_now("reset mid-pattern");
        {sdi_x, load_x, fire_x} = 3'bxxx;
        cycles(3);
        drive(1'b0, 1'b0, 1'b0);
        cycles(1);
        rst_n = 1'b1;
        phase = "running";
        cycles(2);

        // in the cool-down
        drive(1'b0, 1'b0, 1'b1);
        cycles(1);
        drive(1'b0, 1'b0, 1'b0);
        cycles(200);
        reset_now("reset in the cool-down");
        cycles(3);
        rst_n = 1'b1;
        phase = "running";
        cycles(3);

        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
