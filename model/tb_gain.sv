// distamp model gain testbench

`timescale 1fs/1fs

module tb_gain;

    parameter real STEP = 1e-12;

    localparam real PI = 3.14159265358979323846;

    real in, out, vgb;
    real iref = 100e-6;
    real vdd = 1.8;
    real vss = 0.0;
    logic range_level, enable;

    distamp #(.STEP(STEP)) dut (
        .in(in), .out(out), .vgb(vgb), .iref(iref),
        .range(range_level), .en(enable), .vdd(vdd), .vss(vss)
    );

    real frequency, amplitude;
    integer range_value, enable_value = 1;
    integer settle = 10, cycles = 20;
    string dump_path;
    integer dump = 0;

    initial begin
        integer settle_steps, total_steps;
        real angle, sine, cosine, sample;
        real count, sum_s, sum_c, sum_ss, sum_cc, sum_sc, sum_y, sum_ys, sum_yc;
        real lowest, highest;
        real determinant, mean, in_phase, quadrature, phase, gain;

        // read plusargs
        if (!$value$plusargs("range=%d", range_value)) $fatal(1, "tb_gain: give +range=0|1");
        if (!$value$plusargs("freq=%f", frequency)) $fatal(1, "tb_gain: give +freq=HZ");
        if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "tb_gain: give +amplitude=V");
        void'($value$plusargs("settle=%d", settle));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("en=%d", enable_value));
        if (range_value != 0 && range_value != 1) $fatal(1, "tb_gain: +range must be 0 or 1");
        if (enable_value != 0 && enable_value != 1) $fatal(1, "tb_gain: +en must be 0 or 1");
        if (frequency <= 0.0 || cycles < 1 || settle < 0)
            $fatal(1, "tb_gain: need +freq above 0, +cycles of 1 or more and +settle of 0 or more");
        if ($value$plusargs("dump=%s", dump_path)) begin
            dump = $fopen(dump_path, "w");
            if (dump == 0) $fatal(1, "tb_gain: %s: cannot open the dump file", dump_path);
        end

        range_level = range_value[0];
        enable = enable_value[0];
        settle_steps = $rtoi(settle / (frequency * STEP) + 0.5);
        total_steps = settle_steps + $rtoi(cycles / (frequency * STEP) + 0.5);

        count = 0.0;
        sum_s = 0.0; sum_c = 0.0; sum_ss = 0.0; sum_cc = 0.0; sum_sc = 0.0;
        sum_y = 0.0; sum_ys = 0.0; sum_yc = 0.0;
        lowest = 1e300;
        highest = -1e300;

        // The model samples in at mid-step, so out read one step later belongs to this sample.
        for (int k = 0; k < total_steps; k++) begin
            angle = 2.0 * PI * frequency * k * STEP;
            in = amplitude * $sin(angle);
            #(STEP * 1e15);
            if (k < settle_steps) continue;

            sample = out;
            sine = $sin(angle);
            cosine = $cos(angle);
            count += 1.0;
            sum_s += sine;
            sum_c += cosine;
            sum_ss += sine * sine;
            sum_cc += cosine * cosine;
            sum_sc += sine * cosine;
            sum_y += sample;
            sum_ys += sample * sine;
            sum_yc += sample * cosine;
            if (sample < lowest) lowest = sample;
            if (sample > highest) highest = sample;
            if (dump != 0) $fwrite(dump, "%.12e %.15e\n", k * STEP, sample);
        end
        if (dump != 0) $fclose(dump);

        // Fit mean, sine and cosine by least squares, so a cycle that is not a whole
        // number of steps leaves no error.
        determinant = count * (sum_ss * sum_cc - sum_sc * sum_sc)
                    - sum_s * (sum_s * sum_cc - sum_sc * sum_c)
                    + sum_c * (sum_s * sum_sc - sum_ss * sum_c);
        mean = (sum_y * (sum_ss * sum_cc - sum_sc * sum_sc)
              - sum_s * (sum_ys * sum_cc - sum_sc * sum_yc)
              + sum_c * (sum_ys * sum_sc - sum_ss * sum_yc)) / determinant;
        in_phase = (count * (sum_ys * sum_cc - sum_sc * sum_yc)
                  - sum_y * (sum_s * sum_cc - sum_sc * sum_c)
                  + sum_c * (sum_s * sum_yc - sum_ys * sum_c)) / determinant;
        quadrature = (count * (sum_ss * sum_yc - sum_ys * sum_sc)
                    - sum_s * (sum_s * sum_yc - sum_ys * sum_c)
                    + sum_y * (sum_s * sum_sc - sum_ss * sum_c)) / determinant;

        phase = $atan2(quadrature, in_phase) * 180.0 / PI;
        // Fold a phase that would print as -180 onto 180.
        if (phase <= -180.0 + 1e-9) phase += 360.0;

        // Print nan without an input, so that no limit can pass on it.
        if (amplitude != 0.0) gain = $sqrt(in_phase * in_phase + quadrature * quadrature) / $abs(amplitude);
        else gain = 0.0 / 0.0;

        $display("gain = %.12e", gain);
        $display("phase_deg = %.9f", phase);
        $display("out_mean = %.12e", sum_y / count);
        $display("out_min = %.12e", lowest);
        $display("out_max = %.12e", highest);
        $finish;
    end

endmodule
