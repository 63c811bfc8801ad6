// ============================================================================
// addaf_model_tb.sv  Impulse, tone, noise and dc runs of addaf_model
// ============================================================================
`timescale 1ns/1ps

module addaf_model_tb #(
    parameter real STEP_NS = 1.0
);

    localparam real PI           = 3.14159265358979323846;
    localparam real IMPULSE_AREA = 1e-9;
    localparam real INPUT_CM     = 0.6;

    real        inp;
    real        inn;
    real        outp;
    real        outn;
    logic       range_sel;
    logic [3:0] trim;

    typedef enum int {IMPULSE, TONE, NOISE, DC} mode_t;

    string  mode_name;
    mode_t  mode;
    string  out_file;
    int     range_index;
    int     code;
    int     steps;
    real    amplitude;
    real    frequency;
    real    step_s;
    real    baseline;
    real    differential;
    int     handle;

    addaf_model #(.STEP_NS(STEP_NS)) dut (
        .inp       (inp),
        .inn       (inn),
        .outp      (outp),
        .outn      (outn),
        .range_sel (range_sel),
        .trim      (trim)
    );

    // ========================================================================
    // Plusargs
    // ========================================================================
    function automatic real real_plusarg(string name, real default_value);
        string text;
        string rest;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text))
            return default_value;
        if ($sscanf(text, "%g%s", value, rest) != 1)
            $fatal(1, "addaf_model_tb: +%s=%s is not a number", name, text);
        return value;
    endfunction

    function automatic int int_plusarg(string name, int default_value);
        string text;
        string rest;
        int    value;
        if (!$value$plusargs({name, "=%s"}, text))
            return default_value;
        if ($sscanf(text, "%d%s", value, rest) != 1)
            $fatal(1, "addaf_model_tb: +%s=%s is not an integer", name, text);
        return value;
    endfunction

    // The impulse is one step of IMPULSE_AREA / step_s, whatever +amplitude
    function automatic real stimulus(int index);
        case (mode)
            IMPULSE: return index == 0 ? IMPULSE_AREA / step_s : 0.0;
            TONE:    return amplitude * $sin(2.0 * PI * frequency * step_s * index);
            DC:      return amplitude;
            default: return 0.0;
        endcase
    endfunction

    // ========================================================================
    // Run
    // ========================================================================
    // Inputs change and outputs are read half a step away from the model's
    // updates, so no two processes meet at one time.
    initial begin
        step_s      = STEP_NS * 1e-9;
        range_index = int_plusarg("range", 0);
        code        = int_plusarg("code", 7);
        steps       = int_plusarg("steps", 4096);
        amplitude   = real_plusarg("amplitude", 0.0);
        frequency   = real_plusarg("frequency", 0.0);
        // Icarus 13 miscompiles a case on a string, so the mode is decoded once
        if (!$value$plusargs("mode=%s", mode_name))
            $fatal(1, "addaf_model_tb: no +mode, expected impulse, tone, noise or dc");
        if (mode_name == "impulse")
            mode = IMPULSE;
        else if (mode_name == "tone")
            mode = TONE;
        else if (mode_name == "noise")
            mode = NOISE;
        else if (mode_name == "dc")
            mode = DC;
        else
            $fatal(1, "addaf_model_tb: +mode=%s, expected impulse, tone, noise or dc", mode_name);
        if (range_index != 0 && range_index != 1)
            $fatal(1, "addaf_model_tb: +range=%0d, expected 0 or 1", range_index);
        if (code < 0 || code > 15)
            $fatal(1, "addaf_model_tb: +code=%0d, expected 0 to 15", code);
        if (steps < 1)
            $fatal(1, "addaf_model_tb: +steps=%0d, expected at least 1", steps);
        if (mode == TONE && (frequency <= 0.0 || frequency >= 0.5 / step_s))
            $fatal(1, "addaf_model_tb: +frequency=%g, expected above 0 and below %g", frequency,
                   0.5 / step_s);

        handle = 0;
        if ($value$plusargs("out=%s", out_file)) begin
            handle = $fopen(out_file, "w");
            if (handle == 0)
                $fatal(1, "addaf_model_tb: can't write '%s'", out_file);
            $fwrite(handle, "step_s %.15e\n", step_s);
        end

        range_sel = range_index;
        trim      = code;
        inp       = INPUT_CM;
        inn       = INPUT_CM;
        #(STEP_NS / 2.0);

        // Only the noise mode keeps the model's noise
        if (mode != NOISE)
            dut.noise_on = 1'b0;
        baseline = outp - outn;
        $display("addaf_model_tb: mode %s, range %0d, code %0d, %0d steps, step_s %.6e", mode_name,
                 range_index, code, steps, step_s);

        for (int index = 0; index < steps; index++) begin
            differential = stimulus(index);
            inp = INPUT_CM + 0.5 * differential;
            inn = INPUT_CM - 0.5 * differential;
            #(STEP_NS);
            // The impulse response is read against the settled offset
            if (handle != 0)
                $fwrite(handle, "%.15e\n", mode == IMPULSE ? outp - outn - baseline : outp - outn);
        end

        if (handle != 0)
            $fclose(handle);
        $finish;
    end

endmodule
