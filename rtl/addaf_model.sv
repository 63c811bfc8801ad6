// ============================================================================
// addaf_model.sv  Real-number model of the Addaf filter
// ============================================================================
`timescale 1ns/1ps

// The real ports are declared var, because by the standard an input with a
// data type and no kind is a net, and a real net is refused by some tools.
module addaf_model #(
    parameter real STEP_NS = 1.0,
    parameter      PARAMS  = ""
) (
    input  var real    inp,
    input  var real    inn,
    output var real    outp,
    output var real    outn,
    input  logic       range_sel,
    input  logic [3:0] trim
);

    localparam real PI           = 3.14159265358979323846;
    localparam int  FIXED_UNITS  = 17;
    localparam int  NOMINAL_CODE = 7;
    localparam int  NORMAL_SCALE = 1000000;
    localparam int  SCALAR_KEYS  = 11;
    localparam int  NUMBER_KEYS  = SCALAR_KEYS + 24;

    // ========================================================================
    // Parameters of the corner
    // ========================================================================
    // Index order of every table: section (0 is s1), range (0 is r20, as
    // range_sel), fitted point (codes 0, 7 and 15).
    string corner;
    string netlist;
    real   vcm_v;
    real   gain;
    real   offset_v;
    real   clip_high_v;
    real   clip_low_v;
    real   floor_v2hz [2];
    real   noise_v2hz [2][2];
    real   f0_point   [2][2][3];
    real   q_point    [2][2][3];

    string number_key   [NUMBER_KEYS];
    real   number_value [NUMBER_KEYS];
    bit    number_seen  [NUMBER_KEYS];
    bit    corner_seen;
    bit    netlist_seen;
    string params_file;

    real    step_s;
    bit     noise_on;
    integer seed;

    // ========================================================================
    // Section state
    // ========================================================================
    // x1 is the section output and x2 its derivative over w0.
    real x1         [2];
    real x2         [2];
    real last_input [2];
    real a11        [2];
    real a12        [2];
    real a21        [2];
    real a22        [2];
    real b1         [2];
    real b2         [2];
    real f0_hz      [2];
    real q          [2];

    logic       applied_range;
    logic [3:0] applied_trim;
    bit         unknown_reported;

    // ========================================================================
    // Parameter file reader
    // ========================================================================
    function automatic int point_code(int point);
        return point == 0 ? 0 : (point == 1 ? 7 : 15);
    endfunction

    function automatic int range_mhz(int range_index);
        return range_index == 0 ? 20 : 10;
    endfunction

    function automatic void name_keys();
        int index;
        number_key[0]  = "vcm_v";
        number_key[1]  = "gain";
        number_key[2]  = "offset_v";
        number_key[3]  = "clip_high_v";
        number_key[4]  = "clip_low_v";
        number_key[5]  = "r20_floor_v2hz";
        number_key[6]  = "r10_floor_v2hz";
        number_key[7]  = "s1_r20_noise_v2hz";
        number_key[8]  = "s2_r20_noise_v2hz";
        number_key[9]  = "s1_r10_noise_v2hz";
        number_key[10] = "s2_r10_noise_v2hz";
        index = SCALAR_KEYS;
        for (int section = 0; section < 2; section++)
            for (int range_index = 0; range_index < 2; range_index++)
                for (int point = 0; point < 3; point++) begin
                    number_key[index]     = $sformatf("s%0d_r%0d_c%02d_f0_hz", section + 1,
                                                      range_mhz(range_index), point_code(point));
                    number_key[index + 1] = $sformatf("s%0d_r%0d_c%02d_q", section + 1,
                                                      range_mhz(range_index), point_code(point));
                    index += 2;
                end
    endfunction

    function automatic int key_index(string key);
        for (int index = 0; index < NUMBER_KEYS; index++)
            if (number_key[index] == key)
                return index;
        return -1;
    endfunction

    function automatic real number(string key);
        return number_value[key_index(key)];
    endfunction

    function automatic real pole_key(int section, int range_index, int point, string quantity);
        return number($sformatf("s%0d_r%0d_c%02d_%s", section + 1, range_mhz(range_index),
                                point_code(point), quantity));
    endfunction

    task automatic store(string key, string text, int line_number);
        string where;
        string rest;
        real   value;
        int    index;
        where = $sformatf("addaf_model: %s:%0d:", params_file, line_number);

        if (key == "corner" || key == "netlist") begin
            if ((key == "corner" && corner_seen) || (key == "netlist" && netlist_seen))
                $fatal(1, "%s key '%s' is given twice", where, key);
            if (key == "corner") begin
                corner      = text;
                corner_seen = 1'b1;
            end else begin
                if (text != "schematic" && text != "extracted")
                    $fatal(1, "%s key 'netlist' is '%s', expected schematic or extracted", where, text);
                netlist      = text;
                netlist_seen = 1'b1;
            end
            return;
        end

        index = key_index(key);
        if (index < 0)
            $fatal(1, "%s unknown key '%s'", where, key);
        if (number_seen[index])
            $fatal(1, "%s key '%s' is given twice", where, key);
        // A trailing field after the number is read into rest, so '1.2x' fails
        if ($sscanf(text, "%g%s", value, rest) != 1)
            $fatal(1, "%s key '%s' has value '%s', not a number", where, key, text);
        if (value != value || value > 1e300 || value < -1e300)
            $fatal(1, "%s key '%s' has value '%s', not a finite number", where, key, text);
        number_value[index] = value;
        number_seen[index]  = 1'b1;
    endtask

    task automatic read_params();
        int    handle;
        int    line_number;
        int    fields;
        string line;
        string key;
        string text;
        string extra;

        params_file = PARAMS;
        void'($value$plusargs("addaf_params=%s", params_file));
        if (params_file == "")
            $fatal(1, "addaf_model: no parameter file, give +addaf_params=FILE or the PARAMS parameter");
        handle = $fopen(params_file, "r");
        if (handle == 0)
            $fatal(1, "addaf_model: parameter file '%s' can't be opened", params_file);

        name_keys();
        line_number = 0;
        while ($fgets(line, handle)) begin
            line_number++;
            key   = "";
            text  = "";
            fields = $sscanf(line, "%s %s %s", key, text, extra);
            if (fields <= 0)
                continue;
            if (fields == 1)
                $fatal(1, "addaf_model: %s:%0d: key '%s' has no value", params_file, line_number, key);
            if (fields > 2)
                $fatal(1, "addaf_model: %s:%0d: key '%s' has more than one value", params_file,
                       line_number, key);
            store(key, text, line_number);
        end
        $fclose(handle);

        // Missing keys
        if (!corner_seen)
            $fatal(1, "addaf_model: %s: missing key 'corner'", params_file);
        if (!netlist_seen)
            $fatal(1, "addaf_model: %s: missing key 'netlist'", params_file);
        for (int index = 0; index < NUMBER_KEYS; index++)
            if (!number_seen[index])
                $fatal(1, "addaf_model: %s: missing key '%s'", params_file, number_key[index]);
    endtask

    task automatic read_switches();
        string text;
        string rest;
        int    value;
        if ($value$plusargs("addaf_seed=%s", text)) begin
            if ($sscanf(text, "%d%s", value, rest) != 1)
                $fatal(1, "addaf_model: +addaf_seed=%s is not an integer", text);
            seed = value;
        end
        if ($value$plusargs("addaf_noise=%s", text)) begin
            if (text != "0" && text != "1")
                $fatal(1, "addaf_model: +addaf_noise=%s, expected 0 or 1", text);
            noise_on = text == "1";
        end
    endtask

    task automatic take_params();
        vcm_v         = number("vcm_v");
        gain          = number("gain");
        offset_v      = number("offset_v");
        clip_high_v   = number("clip_high_v");
        clip_low_v    = number("clip_low_v");
        floor_v2hz[0] = number("r20_floor_v2hz");
        floor_v2hz[1] = number("r10_floor_v2hz");
        for (int section = 0; section < 2; section++)
            for (int range_index = 0; range_index < 2; range_index++) begin
                noise_v2hz[section][range_index] =
                    number($sformatf("s%0d_r%0d_noise_v2hz", section + 1, range_mhz(range_index)));
                for (int point = 0; point < 3; point++) begin
                    f0_point[section][range_index][point] = pole_key(section, range_index, point, "f0_hz");
                    q_point[section][range_index][point]  = pole_key(section, range_index, point, "q");
                end
            end

        // Value checks
        if (clip_low_v >= clip_high_v)
            $fatal(1, "addaf_model: %s: clip_low_v %g is not below clip_high_v %g", params_file,
                   clip_low_v, clip_high_v);
        for (int index = 5; index < SCALAR_KEYS; index++)
            if (number_value[index] < 0)
                $fatal(1, "addaf_model: %s: density '%s' is negative (%g)", params_file,
                       number_key[index], number_value[index]);
        for (int index = SCALAR_KEYS; index < NUMBER_KEYS; index += 2) begin
            if (number_value[index] <= 0)
                $fatal(1, "addaf_model: %s: '%s' is %g, must be above 0", params_file,
                       number_key[index], number_value[index]);
            if (number_value[index] >= 0.5 / step_s)
                $fatal(1, "addaf_model: %s: '%s' is %g Hz, not below half the step rate of %g Hz",
                       params_file, number_key[index], number_value[index], 1.0 / step_s);
            if (number_value[index + 1] <= 0)
                $fatal(1, "addaf_model: %s: '%s' is %g, must be above 0", params_file,
                       number_key[index + 1], number_value[index + 1]);
        end
    endtask

    // ========================================================================
    // Section coefficients
    // ========================================================================
    // Each section is w0^2 / (s^2 + s w0/Q + w0^2), with states
    //   x1' = w0 x2
    //   x2' = w0 (u - x1 - x2/Q)
    // Trapezoidal integration over an effective step h, with w0 h/2 set to
    // g = tan(pi f0 T), maps f0 exactly (bilinear transform prewarped at f0).
    // Solving (I - hA/2) x[n+1] = (I + hA/2) x[n] + hB (u[n] + u[n+1])/2
    // with d = 1 + g/Q + g^2 gives
    //   x1[n+1] = ((1 + g/Q - g^2) x1 + 2g x2 + 2g^2 ua) / d
    //   x2[n+1] = (-2g x1 + (1 - g/Q - g^2) x2 + 2g ua) / d
    // where ua is the mean of the input over the step.
    function automatic real units(int code);
        return real'(FIXED_UNITS + code);
    endfunction

    task automatic set_section(int section, int range_index, int code);
        int  low;
        real weight;
        real period;
        real g;
        real d;

        // The banks hold FIXED_UNITS plus the code, so 1/f0 and Q are
        // linear in the units between the fitted codes.
        low    = code <= point_code(1) ? 0 : 1;
        weight = (units(code) - units(point_code(low)))
               / (units(point_code(low + 1)) - units(point_code(low)));
        period = (1.0 - weight) / f0_point[section][range_index][low]
               + weight / f0_point[section][range_index][low + 1];
        f0_hz[section] = 1.0 / period;
        q[section]     = (1.0 - weight) * q_point[section][range_index][low]
                       + weight * q_point[section][range_index][low + 1];

        g = $tan(PI * f0_hz[section] * step_s);
        d = 1.0 + g / q[section] + g * g;
        a11[section] = (1.0 + g / q[section] - g * g) / d;
        a12[section] = 2.0 * g / d;
        a21[section] = -2.0 * g / d;
        a22[section] = (1.0 - g / q[section] - g * g) / d;
        b1[section]  = 2.0 * g * g / d;
        b2[section]  = 2.0 * g / d;
    endtask

    task automatic set_coefficients(int range_index, int code);
        set_section(0, range_index, code);
        set_section(1, range_index, code);
    endtask

    // New range_sel or trim values apply from the next step. Unknown values
    // keep the last coefficients, so a trim that is X before reset does not
    // stop a chip simulation.
    task automatic follow_pins();
        applied_range = range_sel;
        applied_trim  = trim;
        // Icarus 13 reads $isunknown of a concatenation as unknown, so the
        // pins are tested one at a time.
        if ($isunknown(range_sel) || $isunknown(trim)) begin
            if (!unknown_reported)
                $warning("addaf_model: range_sel or trim is unknown at %.3f ns, last coefficients kept",
                         $realtime);
            unknown_reported = 1'b1;
            return;
        end
        unknown_reported = 1'b0;
        set_coefficients(range_sel, trim);
    endtask

    // ========================================================================
    // Step
    // ========================================================================
    function automatic real gaussian(real density);
        real sample;
        if (!noise_on)
            return 0.0;
        sample = real'($dist_normal(seed, 0, NORMAL_SCALE)) / NORMAL_SCALE;
        return $sqrt(density / (2.0 * step_s)) * sample;
    endfunction

    // The noise goes through the input mean as well, which rolls it off by
    // cos^2(pi f T), 0.4 % at 20 MHz with a 1 ns step.
    function automatic real section_step(int section, real drive);
        real mean;
        real x1_next;
        mean                = 0.5 * (drive + last_input[section]);
        x1_next             = a11[section] * x1[section] + a12[section] * x2[section] + b1[section] * mean;
        x2[section]         = a21[section] * x1[section] + a22[section] * x2[section] + b2[section] * mean;
        x1[section]         = x1_next;
        last_input[section] = drive;
        return x1_next;
    endfunction

    task automatic drive_outputs(real differential);
        if (differential > clip_high_v)
            differential = clip_high_v;
        if (differential < clip_low_v)
            differential = clip_low_v;
        outp = vcm_v + 0.5 * differential;
        outn = vcm_v - 0.5 * differential;
    endtask

    task automatic advance();
        int  range_index;
        real drive;
        real middle;
        real filtered;

        if (range_sel !== applied_range || trim !== applied_trim)
            follow_pins();
        range_index = applied_range === 1'b1 ? 1 : 0;

        drive    = inp - inn + offset_v + gaussian(noise_v2hz[0][range_index]);
        middle   = section_step(0, drive);
        drive    = middle + gaussian(noise_v2hz[1][range_index]);
        filtered = section_step(1, drive);
        drive_outputs(gain * filtered + gaussian(floor_v2hz[range_index]));
    endtask

    // ========================================================================
    // Start and step loop
    // ========================================================================
    // The states start settled on the offset with zero differential input,
    // so a run has no start-up transient.
    initial begin
        step_s           = STEP_NS * 1e-9;
        noise_on         = 1'b1;
        seed             = 1;
        unknown_reported = 1'b0;
        if (STEP_NS <= 0.0)
            $fatal(1, "addaf_model: STEP_NS is %g, must be above 0", STEP_NS);
        read_params();
        take_params();
        read_switches();

        for (int section = 0; section < 2; section++) begin
            x1[section]         = offset_v;
            x2[section]         = 0.0;
            last_input[section] = offset_v;
        end
        // Nominal code until range_sel and trim are known
        set_coefficients(0, NOMINAL_CODE);
        drive_outputs(gain * offset_v);
        $display("addaf_model: %s, corner %s, %s netlist, step %g ns, noise %0d", params_file, corner,
                 netlist, STEP_NS, noise_on);
    end

    always #(STEP_NS) advance();

endmodule
