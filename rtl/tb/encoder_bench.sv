`timescale 1ns / 1ps

module encoder_bench;

    localparam real PERIOD_NS = 10.0;
    localparam int LATENCY = 2;          // rising clk edges from thermometer to code
    localparam int SEED = 20260611;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [30:0] thermometer = '0;
    logic [4:0]  code;

    encoder dut (.clk(clk), .rst_n(rst_n), .thermometer(thermometer), .code(code));

    always #(PERIOD_NS / 2) clk = ~clk;

    int failures = 0;
    int checks = 0;
    int cycles_planned = 0;

    // reference, from the behaviour: a bit stays where two of its three-bit window are 1, and the
    // code is the count of ones left. It holds only where that leaves a clean thermometer, so any
    // other stimulus counts as a failure.
    function automatic logic [30:0] reference_kept(input logic [30:0] t);
        logic [32:0] padded;
        logic [30:0] kept;
        padded = {1'b0, t, 1'b1};
        kept = '0;
        for (int k = 0; k < 31; k++)
            kept[k] = ($countones(padded[k +: 3]) >= 2);
        return kept;
    endfunction

    function automatic int reference_code(input logic [30:0] t);
        return $countones(reference_kept(t));
    endfunction

    function automatic bit reference_in_domain(input logic [30:0] t);
        return !$isunknown(t)
            && (reference_kept(t) == ((31'd1 << reference_code(t)) - 31'd1));
    endfunction

    // expected codes in flight, oldest last; cleared with the design's registers by rst_n
    int expected [LATENCY];

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < LATENCY; i++) expected[i] <= 0;
        end else begin
            int next_code;
            next_code = reference_code(thermometer);
            if (!reference_in_domain(thermometer)) begin
                failures++;
                $display("reference: thermometer %031b is outside the model's domain", thermometer);
            end
            expected[0] <= next_code;
            for (int i = 1; i < LATENCY; i++) expected[i] <= expected[i - 1];
        end
    end

    task automatic compare(input string where);
        checks++;
        if (code !== 5'(expected[LATENCY - 1])) begin
            failures++;
            if (failures <= 20)
                $display("mismatch at %0t ps (%s): code %b, expected %0d", $time, where, code,
                         expected[LATENCY - 1]);
        end
    endtask

    // one cycle: compare on the falling edge, then drive the next thermometer
    task automatic step(input logic [30:0] t);
        @(negedge clk);
        compare("falling edge");
        thermometer = t;
    endtask

    function automatic logic [30:0] clean(input int n);
        return (31'd1 << n) - 31'd1;
    endfunction

    // rst_n falls 1.3 ns after a rising edge, with the clock high, and the output must be 0 at
    // once; it rises 2 ns after a falling edge, with the clock low, so the first rising edge after
    // the release samples the thermometer driven on that falling edge. The bench keeps changing
    // the thermometer through the reset.
    task automatic reset_pulse(input int cycles_held);
        @(posedge clk);
        #1.3 rst_n = 1'b0;
        #0.01 compare("rst_n just asserted");
        for (int i = 0; i < cycles_held; i++) step(clean((5 * i + 7) % 32) ^ (31'd1 << (i + 3)));
        #2.0 rst_n = 1'b1;
    endtask

    // hand-worked vectors and their codes, which also check the reference model
    localparam int WORKED = 13;
    logic [30:0] worked_t [WORKED];
    int          worked_code [WORKED];

    initial begin
        worked_t[0]  = 31'h0000_0000; worked_code[0]  = 0;   // no ones
        worked_t[1]  = 31'h7fff_ffff; worked_code[1]  = 31;  // all ones
        worked_t[2]  = 31'h0000_0001; worked_code[2]  = 1;
        worked_t[3]  = 31'h0000_0002; worked_code[3]  = 1;   // a 1 at bit 1 over a 0 at bit 0: the pad below bit 0 reads as 1
        worked_t[4]  = 31'h0000_0006; worked_code[4]  = 3;   // a 0 at bit 0 under two ones
        worked_t[5]  = 31'h4000_0000; worked_code[5]  = 0;   // a lone 1 at bit 30
        worked_t[6]  = 31'h7fff_fffe; worked_code[6]  = 31;  // all ones but bit 0
        worked_t[7]  = 31'h3fff_ffff; worked_code[7]  = 30;
        worked_t[8]  = 31'h5fff_ffff; worked_code[8]  = 30;  // a 0 at bit 29 under a 1 at bit 30: the 0 is filled, the top 1 dropped
        worked_t[9]  = 31'h0000_00ef; worked_code[9]  = 8;   // a 0 inside eight ones
        worked_t[10] = 31'h0000_002f; worked_code[10] = 5;   // four ones, a 0, a 1: the 0 is filled, the 1 dropped
        worked_t[11] = 31'h0001_000f; worked_code[11] = 4;   // a lone 1 far above four ones
        worked_t[12] = 31'h0000_ff7f; worked_code[12] = 16;  // a 0 at bit 7 inside sixteen ones
    end

    initial begin
        int order [32];
        int seed;
        int swap_index, held;
        logic [30:0] flipped;

        seed = SEED;
        cycles_planned = 0;

        // reset at the start, as an integrator would apply it
        #1 rst_n = 1'b0;
        #12 rst_n = 1'b1;

        // self-check of the reference against the worked vectors
        for (int i = 0; i < WORKED; i++) begin
            if (reference_code(worked_t[i]) != worked_code[i] || !reference_in_domain(worked_t[i])) begin
                failures++;
                $display("reference: worked vector %031b gives %0d, worked out as %0d",
                         worked_t[i], reference_code(worked_t[i]), worked_code[i]);
            end
        end

        // ascending clean codes, with a reset in the middle
        for (int n = 0; n < 32; n++) begin
            step(clean(n));
            cycles_planned++;
            if (n == 15) begin
                reset_pulse(3);
                cycles_planned += 4;
            end
        end

        // the clean codes in a shuffled order, Fisher-Yates with $random on a fixed seed
        for (int n = 0; n < 32; n++) order[n] = n;
        for (int n = 31; n > 0; n--) begin
            swap_index = {$random(seed)} % (n + 1);
            held = order[n];
            order[n] = order[swap_index];
            order[swap_index] = held;
        end
        for (int n = 0; n < 32; n++) begin
            step(clean(order[n]));
            cycles_planned++;
        end

        // every single-bit flip of every clean code, with a reset in the middle
        for (int n = 0; n < 32; n++) begin
            for (int j = 0; j < 31; j++) begin
                flipped = clean(n) ^ (31'd1 << j);
                step(flipped);
                cycles_planned++;
            end
            if (n == 20) begin
                reset_pulse(2);
                cycles_planned += 3;
            end
        end

        // the worked vectors through the design, then a reset one cycle after the last of them
        for (int i = 0; i < WORKED; i++) begin
            step(worked_t[i]);
            cycles_planned++;
        end
        step(clean(9));
        cycles_planned++;
        reset_pulse(1);
        cycles_planned += 2;

        // flush the pipeline
        for (int i = 0; i < LATENCY + 1; i++) begin
            step(clean(31 - i));
            cycles_planned++;
        end

        if (checks < cycles_planned) begin
            $display("bench: %0d comparisons made of %0d planned", checks, cycles_planned);
            failures += cycles_planned - checks;
        end
        $display("comparisons made: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a hung simulation ends without the figure line, which the bench script treats as a failure
    initial begin
        #1ms;
        $display("bench: watchdog expired");
        $fatal(1);
    end

endmodule
