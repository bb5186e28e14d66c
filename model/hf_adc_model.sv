`timescale 1ps / 1ps

module hf_adc_model #(
    parameter string PARAMETERS = "nominal.txt",
    parameter bit    RANDOM_OFFSETS = 1'b0,
    parameter int    SEED = 1
) (
    input  real        vin,
    input  logic       clk,
    input  logic       rst_n,
    output logic [4:0] code
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real STEP_PS = 20.0;

    // block figures at this corner, read from the parameter file
    real gain;
    real tau_ps;
    real aperture_ps;
    real hold_end_ps;
    real hold_pf;
    real temp_c;
    real sigma_v;
    real tap_difference [1:31];
    real systematic_offset [1:31];

    real threshold [1:31];
    real tracked;
    real held;
    logic tracking;
    logic [30:0] thermometer;
    int seed;

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    task automatic read_parameters();
        int file, count, index;
        string name;
        real value;
        file = $fopen(PARAMETERS, "r");
        if (file == 0) $fatal(1, "cannot open %s", PARAMETERS);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %d %f\n", name, index, value);
            if (count != 3) $fatal(1, "%s: line not read as name, index, value", PARAMETERS);
            if (name == "gain") gain = value;
            else if (name == "tau_ps") tau_ps = value;
            else if (name == "aperture_ps") aperture_ps = value;
            else if (name == "hold_end_ps") hold_end_ps = value;
            else if (name == "hold_pf") hold_pf = value;
            else if (name == "temp_c") temp_c = value;
            else if (name == "sigma_v") sigma_v = value;
            else if (name == "tap") tap_difference[index] = value;
            else if (name == "offset") systematic_offset[index] = value;
            else $fatal(1, "%s: unknown parameter %s", PARAMETERS, name);
        end
        $fclose(file);
    endtask

    // thresholds at the held node: the ladder's tap difference plus the comparator's offset
    initial begin
        seed = SEED;
        read_parameters();
        for (int k = 1; k <= 31; k++)
            threshold[k] = tap_difference[k] + systematic_offset[k]
                         + (RANDOM_OFFSETS ? sigma_v * gaussian() : 0.0);
        tracked = 0.0;
        held = 0.0;
        tracking = 1'b1;
    end

    // track: first order towards the input, from zero after the plate short of the last hold
    always begin
        wait (tracking);
        while (tracking) begin
            #(STEP_PS);
            if (tracking) tracked = vin + (tracked - vin) * $exp(-STEP_PS / tau_ps);
        end
    end

    // hold: sampled at the early switch's opening, with the hold capacitors' kT/C noise
    always @(negedge clk) begin
        #(aperture_ps);
        held = gain * (tracked + $sqrt(2.0 * BOLTZMANN * (temp_c + 273.15) / (hold_pf * 1.0e-12)) * gaussian());
        tracking = 1'b0;
        #(hold_end_ps - aperture_ps);
        tracked = 0.0;
        tracking = 1'b1;
    end

    // comparators fire on the latch clock
    always @(posedge clk)
        for (int k = 1; k <= 31; k++) thermometer[k - 1] <= (held > threshold[k]);

    encoder encoder (.clk(~clk), .rst_n(rst_n), .thermometer(thermometer), .code(code));

endmodule
