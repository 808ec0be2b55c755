// distamp real-number model
//
// Equations, for the selected range r (1 high, 0 low):
//
//   Zt   = rgt_ohm + zvgb_ohm[r]                      gate termination as the line sees it
//   Rd   = 1 / (1/rdt_ohm + 1/R_LOAD + gout_s[r])     drain load, R_LOAD = 100 ohm
//   A[r] = 2 * gm_s[r] * Zt/(R_SOURCE + Zt) * Rd * 10^((lines_db[r] - line_loss_db)/20),  R_SOURCE = 50 ohm
//   x    = in + n,  n Gaussian with sigma = noise_v_rthz[r] * sqrt(1/(2 STEP))
//   y    = P2(P1(x)),  Pk = 1/(1 + s/(2 pi pole_k_hz[r])), bilinear, prewarped at the pole
//   v    = -A[r] * y
//   out  = out_dc_v[r] + soft(v)
//   soft(v) = Hup*tanh(v/Hup) for v >= 0, Hup = out_max_v[r] - out_dc_v[r]
//             Hdown*tanh(v/Hdown) for v < 0, Hdown = out_dc_v[r] - out_min_v[r]
//
// A is the divider form with the lines' loss, and lines_db[r] adds the lines'
// standing waves at 1 GHz, which the divider form leaves out where the
// terminations sit off the lines' impedance. The input is an incident wave on
// 50 ohm and the output a voltage across 100 ohm, so S21 = A/sqrt(2).
//
// Parameters, read from the file named by +distamp_params=PATH, one "name value"
// a line, "#" starts a comment line. Per-range names carry a high_ or low_ prefix.
//
//   vdd_v           V          supply of the corner (informational)
//   rgt_ohm         ohm        gate termination, gt to vgb
//   rdt_ohm         ohm        reverse drain termination, dt to vdd
//   line_loss_db    dB         mean gate and drain line loss through the cells
//   lines_db        dB         the lines' standing waves: the composed blocks' gain at 1 GHz
//                              over the divider form with the loss and the poles (signed)
//   gm_s            S          summed transconductance of the four cells
//   gout_s          S          summed output conductance of the four cells
//   zvgb_ohm        ohm        real part of the vgb node impedance
//   pole1_hz        Hz         first pole
//   pole2_hz        Hz         second pole
//   noise_v_rthz    V/sqrt(Hz) input-referred white noise, incident-wave terms, one-sided
//   vgb_v           V          vgb level
//   out_dc_v        V          output DC level into the next stage's load
//   out_min_v       V          lowest output level (large gate drive)
//   out_max_v       V          highest output level (cells cut off)
//
// gout_s, zvgb_ohm, noise_v_rthz and line_loss_db can be 0, lines_db can take
// either sign, every other value must be above 0, and out_min_v < out_dc_v < out_max_v must hold. A bad file
// stops the run with $fatal.
//
// Plusargs: +distamp_seed=N (noise seed, default 1), +distamp_noise=0|1 (default 1).
//
// The model is powered only while en is 1, range is 0 or 1, iref is at least
// 50 uA and vdd - vss is at least 1.6 V. Otherwise every cell current is off,
// out follows vdd through the next stage's load, vgb reads 0.0 and the filter
// states are reset.
//
// in is sampled, and out updated, at the middle of every STEP, t = (k + 1/2) STEP,
// so a testbench that changes in on the STEP grid never races the model. A pole
// at or above 1/(2 STEP) cannot be mapped, and that filter passes its input through.
//
// Left out: the lines' delay and ripple with frequency, S11 and S22, any
// dependence on the input common mode, noise colour, supply and temperature
// within a parameter file (a file is one corner), start-up and power-down
// transients.

`timescale 1fs/1fs

module distamp #(
    parameter real STEP = 1e-12
) (
    input  real  in,
    output real  out,
    output real  vgb,
    input  real  iref,
    input  logic range,
    input  logic en,
    input  real  vdd,
    input  real  vss
);

    localparam real R_SOURCE = 50.0;
    localparam real R_LOAD = 100.0;
    localparam real PI = 3.14159265358979323846;
    localparam real STEP_FS = STEP * 1e15;

    localparam int SHARED = 4;
    localparam int PER_RANGE = 11;
    localparam int COUNT = SHARED + 2 * PER_RANGE;

    string shared_names [SHARED] = '{"vdd_v", "rgt_ohm", "rdt_ohm", "line_loss_db"};
    string range_names [PER_RANGE] = '{
        "gm_s", "gout_s", "zvgb_ohm", "pole1_hz", "pole2_hz",
        "noise_v_rthz", "vgb_v", "out_dc_v", "out_min_v", "out_max_v", "lines_db"
    };
    string prefixes [2] = '{"low_", "high_"};
    string may_be_zero [4] = '{"line_loss_db", "gout_s", "zvgb_ohm", "noise_v_rthz"};

    string names [COUNT];
    real   values [COUNT];
    bit    given [COUNT];
    string path;

    // corner values, index 0 low range, 1 high range
    real vdd_v, rgt_ohm, rdt_ohm, line_loss_db;
    real gm_s [2], gout_s [2], zvgb_ohm [2], pole1_hz [2], pole2_hz [2];
    real noise_v_rthz [2], vgb_v [2], out_dc_v [2], out_min_v [2], out_max_v [2], lines_db [2];
    real gain [2];

    integer seed = 1;
    integer noise_on = 1;

    // filter states
    real input_previous, first_previous, second_previous;

    function automatic int index_of(string name);
        for (int i = 0; i < COUNT; i++)
            if (names[i] == name) return i;
        return -1;
    endfunction

    function automatic real value_of(string name);
        return values[index_of(name)];
    endfunction

    function automatic bit zero_allowed(string name);
        string field;
        field = name;
        if (name.substr(0, 4) == "high_") field = name.substr(5, name.len() - 1);
        if (name.substr(0, 3) == "low_") field = name.substr(4, name.len() - 1);
        foreach (may_be_zero[i])
            if (field == may_be_zero[i]) return 1;
        return 0;
    endfunction

    // lines_db takes either sign: the standing waves can lift the gain or lower it
    function automatic bit signed_allowed(string name);
        return name == "high_lines_db" || name == "low_lines_db";
    endfunction

    // Read and check the parameter file
    task automatic read_parameters();
        integer file, fields, number, slot;
        string line, name, rest;
        real value;

        foreach (shared_names[i]) names[i] = shared_names[i];
        for (int r = 0; r < 2; r++)
            foreach (range_names[j]) names[SHARED + r * PER_RANGE + j] = {prefixes[r], range_names[j]};

        if (!$value$plusargs("distamp_params=%s", path))
            $fatal(1, "distamp: no parameter file, give +distamp_params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "distamp: %s: cannot open the parameter file", path);

        // parse name value lines
        number = 0;
        while ($fgets(line, file)) begin
            number++;
            while (line.len() > 0 && (line[line.len() - 1] == 8'h0a || line[line.len() - 1] == 8'h0d))
                line = line.substr(0, line.len() - 2);
            name = "";
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields <= 0 || name.substr(0, 0) == "#") continue;
            if (fields != 2)
                $fatal(1, "distamp: %s:%0d: cannot parse as 'name value': %s", path, number, line);
            slot = index_of(name);
            if (slot < 0)
                $fatal(1, "distamp: %s:%0d: unknown parameter %s", path, number, name);
            if (given[slot])
                $fatal(1, "distamp: %s:%0d: parameter %s given twice", path, number, name);
            if (value != value || value > 1e308 || value < -1e308)
                $fatal(1, "distamp: %s:%0d: parameter %s is not finite", path, number, name);
            if (!signed_allowed(name) && (value < 0.0 || (value == 0.0 && !zero_allowed(name))))
                $fatal(1, "distamp: %s:%0d: parameter %s = %g is out of range", path, number, name, value);
            values[slot] = value;
            given[slot] = 1;
        end
        $fclose(file);

        foreach (names[i])
            if (!given[i]) $fatal(1, "distamp: %s: parameter %s missing", path, names[i]);

        // copy into named values
        vdd_v = value_of("vdd_v");
        rgt_ohm = value_of("rgt_ohm");
        rdt_ohm = value_of("rdt_ohm");
        line_loss_db = value_of("line_loss_db");
        for (int r = 0; r < 2; r++) begin
            gm_s[r] = value_of({prefixes[r], "gm_s"});
            gout_s[r] = value_of({prefixes[r], "gout_s"});
            zvgb_ohm[r] = value_of({prefixes[r], "zvgb_ohm"});
            pole1_hz[r] = value_of({prefixes[r], "pole1_hz"});
            pole2_hz[r] = value_of({prefixes[r], "pole2_hz"});
            noise_v_rthz[r] = value_of({prefixes[r], "noise_v_rthz"});
            vgb_v[r] = value_of({prefixes[r], "vgb_v"});
            out_dc_v[r] = value_of({prefixes[r], "out_dc_v"});
            out_min_v[r] = value_of({prefixes[r], "out_min_v"});
            out_max_v[r] = value_of({prefixes[r], "out_max_v"});
            lines_db[r] = value_of({prefixes[r], "lines_db"});
            if (!(out_min_v[r] < out_dc_v[r] && out_dc_v[r] < out_max_v[r]))
                $fatal(1, "distamp: %s: %sout_min_v < %sout_dc_v < %sout_max_v does not hold",
                       path, prefixes[r], prefixes[r], prefixes[r]);
        end
    endtask

    function automatic real range_gain(int r);
        real termination, drain_load;
        termination = rgt_ohm + zvgb_ohm[r];
        drain_load = 1.0 / (1.0 / rdt_ohm + 1.0 / R_LOAD + gout_s[r]);
        return 2.0 * gm_s[r] * termination / (R_SOURCE + termination) * drain_load
               * 10.0 ** ((lines_db[r] - line_loss_db) / 20.0);
    endfunction

    // One bilinear step of 1/(1 + s/(2 pi pole_hz)), prewarped at the pole
    function automatic real low_pass(real present, real previous, real output_previous, real pole_hz);
        real c;
        if (pole_hz >= 0.5 / STEP) return present;
        c = 1.0 / $tan(PI * pole_hz * STEP);
        return (present + previous - (1.0 - c) * output_previous) / (1.0 + c);
    endfunction

    function automatic real gaussian();
        real first, second;
        first = ($random(seed) + 2147483648.0 + 1.0) / 4294967297.0;
        second = ($random(seed) + 2147483648.0 + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
    endfunction

    function automatic real soft_limit(real v, int r);
        real headroom;
        headroom = (v >= 0.0) ? out_max_v[r] - out_dc_v[r] : out_dc_v[r] - out_min_v[r];
        return headroom * $tanh(v / headroom);
    endfunction

    // Take one sample
    task automatic update();
        int r;
        real x, first, second, v;

        if (en !== 1'b1 || (range !== 1'b0 && range !== 1'b1) || iref < 50e-6 || vdd - vss < 1.6) begin
            input_previous = 0.0;
            first_previous = 0.0;
            second_previous = 0.0;
            vgb = 0.0;
            out = vdd;
            return;
        end

        r = (range === 1'b1) ? 1 : 0;
        x = in;
        if (noise_on != 0) x += noise_v_rthz[r] * $sqrt(1.0 / (2.0 * STEP)) * gaussian();

        first = low_pass(x, input_previous, first_previous, pole1_hz[r]);
        second = low_pass(first, first_previous, second_previous, pole2_hz[r]);
        input_previous = x;
        first_previous = first;
        second_previous = second;

        v = -gain[r] * second;
        vgb = vgb_v[r];
        out = out_dc_v[r] + soft_limit(v, r);
    endtask

    initial begin
        out = 0.0;
        vgb = 0.0;
        input_previous = 0.0;
        first_previous = 0.0;
        second_previous = 0.0;
        void'($value$plusargs("distamp_seed=%d", seed));
        void'($value$plusargs("distamp_noise=%d", noise_on));
        read_parameters();
        gain[0] = range_gain(0);
        gain[1] = range_gain(1);

        #(STEP_FS / 2.0);
        forever begin
            update();
            #(STEP_FS);
        end
    end

endmodule
