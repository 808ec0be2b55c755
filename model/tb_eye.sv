// distamp model eye testbench

`timescale 1fs/1fs

module tb_eye;

    parameter real STEP = 1e-12;

    localparam real BIT_RATE = 2e9;
    localparam real HIGH_V = 0.1;
    localparam real RAMP = 60e-12 / 0.8;

    real in, out, vgb;
    real iref = 100e-6;
    real vdd = 1.8;
    real vss = 0.0;
    logic range_level = 1'b1;
    logic enable = 1'b1;

    distamp #(.STEP(STEP)) dut (
        .in(in), .out(out), .vgb(vgb), .iref(iref),
        .range(range_level), .en(enable), .vdd(vdd), .vss(vss)
    );

    integer bits = 10000;
    integer phases = 50;
    string dump_path;
    integer dump;
    real levels [];

    // Fill levels with PRBS7 x^7 + x^6 + 1 from an all-ones register, last stage out
    task automatic make_pattern();
        logic [6:0] register;
        register = 7'h7f;
        levels = new[bits];
        for (int i = 0; i < bits; i++) begin
            levels[i] = register[6] ? HIGH_V : -HIGH_V;
            register = {register[5:0], register[5] ^ register[6]};
        end
    endtask

    // Return the stimulus at step k
    function automatic real stimulus(longint k, longint bit_steps);
        longint index, offset;
        real time_in_ramp;

        // rise from 0 V into the first bit
        if (k * STEP < RAMP / 2.0) return levels[0] * k * STEP / (RAMP / 2.0);

        // find the nearest bit boundary
        index = k / bit_steps;
        offset = k % bit_steps;
        if (2 * offset > bit_steps) begin
            index++;
            offset -= bit_steps;
        end
        if (index < 1 || index >= bits) return levels[(index < bits) ? index : bits - 1];

        time_in_ramp = offset * STEP + RAMP / 2.0;
        if (time_in_ramp <= 0.0) return levels[index - 1];
        if (time_in_ramp >= RAMP) return levels[index];
        return levels[index - 1] + (levels[index] - levels[index - 1]) * time_in_ramp / RAMP;
    endfunction

    initial begin
        longint bit_steps, sample_steps, total_steps, samples;

        // read plusargs
        void'($value$plusargs("bits=%d", bits));
        void'($value$plusargs("phases=%d", phases));
        if (!$value$plusargs("dump=%s", dump_path)) $fatal(1, "tb_eye: give +dump=PATH");
        if (bits < 1 || phases < 1) $fatal(1, "tb_eye: +bits and +phases must be 1 or more");

        // The model only moves on its STEP grid, so every sample must land on it too.
        bit_steps = $rtoi(1.0 / (BIT_RATE * STEP) + 0.5);
        if ($abs(bit_steps * STEP * BIT_RATE - 1.0) > 1e-9)
            $fatal(1, "tb_eye: the bit interval is not a whole number of %g s steps", STEP);
        if (bit_steps % phases != 0)
            $fatal(1, "tb_eye: +phases=%0d does not divide the %0d steps of a bit", phases, bit_steps);
        if (RAMP >= 1.0 / BIT_RATE)
            $fatal(1, "tb_eye: the %g s ramp does not fit in one bit", RAMP);
        sample_steps = bit_steps / phases;
        total_steps = bits * bit_steps;

        dump = $fopen(dump_path, "w");
        if (dump == 0) $fatal(1, "tb_eye: %s: cannot open the dump file", dump_path);
        make_pattern();

        // The model samples in at mid-step, so out read one step later belongs to this sample.
        samples = 0;
        for (longint k = 0; k < total_steps; k++) begin
            in = stimulus(k, bit_steps);
            #(STEP * 1e15);
            if (k % sample_steps == 0) begin
                $fwrite(dump, "%.6e %.9e\n", k * STEP, out);
                samples++;
            end
        end
        $fclose(dump);

        $display("bits = %0d", bits);
        $display("samples = %0d", samples);
        $finish;
    end

endmodule
