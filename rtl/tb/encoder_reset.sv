`timescale 1ns / 1ps

// From the assertion of rst_n on, code must be known, and 0 while rst_n is low, whatever clk and
// thermometer do during reset. After the release clk makes no X edge and thermometer is known at
// each rising edge, because an X clocked in after the release would propagate as in any register.
module encoder_reset;

    localparam int SEED = 20260612;

    logic        clk;          // X from the start
    logic        rst_n;        // X from the start
    logic [30:0] thermometer;  // X from the start
    logic [4:0]  code;

    encoder dut (.clk(clk), .rst_n(rst_n), .thermometer(thermometer), .code(code));

    int unknown_outputs = 0;
    int reset_code_errors = 0;
    int samples = 0;
    int samples_planned = 0;
    bit sampling = 1'b0;
    int seed = SEED;

    localparam real FIRST_ASSERT_NS = 3.0;
    localparam real END_NS = 600.0;

    // sampler: every 0.5 ns from the first assertion until the end
    initial begin
        #(FIRST_ASSERT_NS + 0.25);
        sampling = 1'b1;
        while ($realtime < END_NS) begin
            samples++;
            for (int b = 0; b < 5; b++) begin
                if (code[b] !== 1'b0 && code[b] !== 1'b1) begin
                    unknown_outputs++;
                    if (unknown_outputs <= 20)
                        $display("unknown output bit %0d (%b) at %0t ps", b, code[b], $time);
                end else if (rst_n === 1'b0 && code[b] === 1'b1) begin
                    reset_code_errors++;
                end
            end
            #0.5;
        end
        sampling = 1'b0;
    end

    function automatic logic [30:0] random_thermometer();
        int n;
        n = {$random(seed)} % 32;
        return (31'd1 << n) - 31'd1;
    endfunction

    // a word with some bits X, some 0 and some 1
    function automatic logic [30:0] partly_unknown();
        logic [30:0] word;
        int r;
        for (int k = 0; k < 31; k++) begin
            r = {$random(seed)} % 3;
            word[k] = (r == 0) ? 1'bx : (r == 1) ? 1'b0 : 1'b1;
        end
        return word;
    endfunction

    // a known clock, period 10 ns, with rising edges at 10 ns * n + 5 from the given start
    bit clock_running = 1'b0;
    always begin
        wait (clock_running);
        #5 if (clock_running) clk = 1'b1;
        #5 if (clock_running) clk = 1'b0;
    end

    // wait until an absolute time, so that the schedule below reads as times
    task automatic at_ns(input real t_ns);
        #(t_ns - $realtime);
    endtask

    initial begin
        // round 1: everything unknown, then reset asserted with the clock X
        at_ns(FIRST_ASSERT_NS); rst_n = 1'b0;
        at_ns(5);   clk = 1'b1;                    // X to 1: a rising edge from X during reset
        at_ns(8);   clk = 1'bz;                    // the clock left undriven
        at_ns(10);  clk = 1'b1;                    // Z to 1
        at_ns(11);  clk = 1'bx;
        at_ns(13);  thermometer = partly_unknown();
        at_ns(14);  clk = 1'b0;
        at_ns(16);  clk = 1'bx;                    // 0 to X
        at_ns(18);  thermometer = random_thermometer();
        at_ns(20);  clk = 1'b0;
                    clock_running = 1'b1;          // known from here: rising at 25, 35, ... ns
        at_ns(23);  thermometer = partly_unknown();
        at_ns(33);  thermometer = 'x;
        at_ns(42);  rst_n = 1'b1;                  // released, the clock low, the thermometer X
        at_ns(43.5); thermometer = random_thermometer();  // known before the rising edge at 45 ns
        for (int k = 0; k < 24; k++) begin
            at_ns(50 + 10 * k); thermometer = random_thermometer();  // on the falling edges
        end

        // round 2, mid-run: rst_n falls 1.3 ns after the rising edge at 295 ns, then the clock
        // and the thermometer turn unknown while it is low
        at_ns(296.3); rst_n = 1'b0;
        at_ns(296.5); thermometer = 'x;
                      clock_running = 1'b0;        // the clock stays high from its rise at 295 ns
        at_ns(301); clk = 1'bx;                    // 1 to X
        at_ns(306); clk = 1'b1;
        at_ns(311); clk = 1'bz;
        at_ns(316); clk = 1'b0;
        at_ns(321); clk = 1'bx;
                    thermometer = partly_unknown();
        at_ns(326); clk = 1'b0;
                    thermometer = 'x;
        at_ns(332); rst_n = 1'b1;                  // released, the clock low, the thermometer X
        at_ns(334); thermometer = random_thermometer();
        at_ns(335); clock_running = 1'b1;          // rising at 340, 350, ... ns
        for (int k = 0; k < 25; k++) begin
            at_ns(345 + 10 * k); thermometer = random_thermometer();  // on the falling edges
        end
    end

    initial begin
        samples_planned = int'($ceil((END_NS - FIRST_ASSERT_NS - 0.25) / 0.5));
        #(END_NS + 1.0);
        if (samples < samples_planned) begin
            $display("reset test: %0d samples taken of %0d planned", samples, samples_planned);
            unknown_outputs += 5 * (samples_planned - samples);
        end
        $display("samples taken: %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_code_errors = %0d", reset_code_errors);
        $finish;
    end

endmodule
