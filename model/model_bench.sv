`timescale 1ps / 1ps

module model_bench;

    localparam int INSTANCES = 100;
    localparam real PERIOD_PS = 5000.0;
    localparam real LSB = 0.03125;

    // ramp for the code density of every instance
    localparam int RAMP_SAMPLES_PER_LSB = 128;
    localparam real RAMP_START = -17.0 * LSB;
    localparam int RAMP_SAMPLES = 34 * RAMP_SAMPLES_PER_LSB;

    // tone of the transistor bench: 61 cycles in 128 samples from 90 ns, -0.5 dBFS
    localparam real TONE_HZ = 95.3125e6;
    localparam real TONE_START_PS = 90000.0;
    localparam int TONE_SAMPLES = 128;
    localparam int LATENCY = 2;

    real vin = 0.0;
    logic clk = 1'b1;
    logic rst_n = 1'b0;
    int seed_base;
    string mode;

    logic [4:0] nominal_code;
    logic [4:0] code [INSTANCES];

    hf_adc_model #(.PARAMETERS("nominal.txt")) nominal (
        .vin(vin), .clk(clk), .rst_n(rst_n), .code(nominal_code));

    for (genvar i = 0; i < INSTANCES; i++) begin : instances
        hf_adc_model #(.PARAMETERS("seeded.txt"), .RANDOM_OFFSETS(1'b1), .SEED(1000 + 7919 * i)) model (
            .vin(vin), .clk(clk), .rst_n(rst_n), .code(code[i]));
    end

    // clk falls 2.5 ns into each period, as in the transistor benches
    always begin
        #(PERIOD_PS / 2) clk = 1'b0;
        #(PERIOD_PS / 2) clk = 1'b1;
    end

    initial #10000 rst_n = 1'b1;

    int counts [INSTANCES][32];
    int nominal_counts [32];
    int file;
    real amplitude;
    real t;

    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode=ramp or +mode=tone");

        if (mode == "ramp") begin
            foreach (counts[i, c]) counts[i][c] = 0;
            foreach (nominal_counts[c]) nominal_counts[c] = 0;
            vin = RAMP_START;
            #(20 * PERIOD_PS);
            fork
                // the input moves once a period, half a period before each sample
                for (int n = 0; n < RAMP_SAMPLES; n++) begin
                    vin = RAMP_START + n * LSB / RAMP_SAMPLES_PER_LSB;
                    #(PERIOD_PS);
                end
                begin
                    // codes leave the encoder two periods after their sample
                    #((LATENCY + 1) * PERIOD_PS);
                    for (int n = 0; n < RAMP_SAMPLES; n++) begin
                        for (int i = 0; i < INSTANCES; i++) counts[i][code[i]]++;
                        nominal_counts[nominal_code]++;
                        #(PERIOD_PS);
                    end
                end
            join
            file = $fopen("ramp_counts.txt", "w");
            for (int i = 0; i < INSTANCES; i++) begin
                for (int c = 0; c < 32; c++) $fwrite(file, "%0d ", counts[i][c]);
                $fwrite(file, "\n");
            end
            $fclose(file);
            file = $fopen("ramp_nominal_counts.txt", "w");
            for (int c = 0; c < 32; c++) $fwrite(file, "%0d ", nominal_counts[c]);
            $fwrite(file, "\n");
            $fclose(file);
        end else if (mode == "tone") begin
            amplitude = 0.5 * 10.0 ** (-0.5 / 20.0);
            fork
                forever begin
                    t = $realtime;
                    vin = (t < TONE_START_PS) ? 0.0
                        : amplitude * $sin(2.0 * 3.141592653589793 * TONE_HZ * (t - TONE_START_PS) * 1.0e-12);
                    #10;
                end
                begin
                    // the first tone sample is taken at 92.5 ns and leaves the encoder at 102.5 ns
                    #(TONE_START_PS + (LATENCY + 1) * PERIOD_PS);
                    file = $fopen("tone_codes.txt", "w");
                    for (int n = 0; n < TONE_SAMPLES; n++) begin
                        $fwrite(file, "%0d\n", nominal_code);
                        #(PERIOD_PS);
                    end
                    $fclose(file);
                    $finish;
                end
            join
        end else begin
            $fatal(1, "unknown mode %s", mode);
        end
        $finish;
    end

endmodule
