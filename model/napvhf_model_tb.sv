// Impulse and two-tone runs of napvhf_model, set by plusargs
`timescale 1ps / 1fs

module napvhf_model_tb;

    parameter real step = 50e-12;

    localparam real pi = 3.14159265358979323846;
    // an impulse record ends once its output stays this far below its peak
    localparam real decay = 1e-4;
    localparam real quiet = 40e-9;

    real inp = 0.0;
    real inn = 0.0;
    real outp, outn;
    logic [7:0] code = 8'd0;
    logic en = 1'b0;

    napvhf_model #(.step(step)) model (
        .inp(inp), .inn(inn), .outp(outp), .outn(outn), .code(code), .en(en)
    );

    string mode, out_path;
    int out;
    int decimate = 8;
    real amplitude = 1e-3;
    int codes[$];

    // The model samples at whole steps; this bench acts half a step later, when it reads the
    // outputs of the sample just taken and drives the inputs for the next one.
    task next_step;
        #(step * 1s);
    endtask

    task drive(input real v);
        inp = v / 2.0;
        inn = -v / 2.0;
    endtask

    function automatic real real_plusarg(string name, real fallback);
        string text;
        if (!$value$plusargs({name, "=%s"}, text)) return fallback;
        if (!model.is_number(text)) $fatal(1, "napvhf_model_tb: +%s=%s is not a number", name, text);
        return text.atoreal();
    endfunction

    task read_codes;
        string text, list;
        int file, value, start;
        if ($value$plusargs("codes_file=%s", text)) begin
            file = $fopen(text, "r");
            if (file == 0) $fatal(1, "napvhf_model_tb: cannot read the code file %s", text);
            while ($fscanf(file, "%d", value) == 1) codes.push_back(value);
            if (!$feof(file)) $fatal(1, "napvhf_model_tb: %s holds something that is not a code", text);
            $fclose(file);
        end else if ($value$plusargs("codes=%s", list)) begin
            start = 0;
            for (int i = 0; i <= list.len(); i++)
                if (i == list.len() || list[i] == ",") begin
                    text = list.substr(start, i - 1);
                    if (text.len() == 0 || text.len() > 3)
                        $fatal(1, "napvhf_model_tb: '%s' in +codes is not a code", text);
                    for (int j = 0; j < text.len(); j++)
                        if (!model.is_digit(text[j]))
                            $fatal(1, "napvhf_model_tb: '%s' in +codes is not a code", text);
                    codes.push_back(text.atoi());
                    start = i + 1;
                end
        end
        if (codes.size() == 0) $fatal(1, "napvhf_model_tb: no codes (+codes=LIST or +codes_file=FILE)");
        foreach (codes[i])
            if (codes[i] > 255) $fatal(1, "napvhf_model_tb: code %0d is out of range", codes[i]);
    endtask

    // Gaussian pulse cut at six sigma either side, a record per code from the pulse's start.
    // Its spectrum has no nulls and is negligible at the alias of the record's rate.
    task impulse;
        real sigma, width, cap, t, vout, previous, peak, loud;
        int m, crossings;
        sigma = real_plusarg("sigma", 0.3e-9);
        width = 12.0 * sigma;
        cap = real_plusarg("cap", 4e-6);
        read_codes();

        foreach (codes[i]) begin
            en = 1'b0;
            drive(0.0);
            repeat (3) next_step();

            code = codes[i];
            en = 1'b1;
            drive(amplitude * $exp(-18.0));
            peak = 0.0;
            loud = 0.0;
            previous = 0.0;
            crossings = 0;
            m = 0;
            forever begin
                next_step();
                t = m * step;
                vout = outp - outn;
                if (m % decimate == 0) begin
                    $fwrite(out, "%0d %.10e %.10e %.10e\n", codes[i], t, inp - inn, vout);
                    // stop once a whole period has passed below the decay level
                    if (t > width && (crossings >= 3 || t - loud > quiet) || t >= cap) break;
                end

                if (vout > peak || -vout > peak) peak = vout > 0.0 ? vout : -vout;
                if (vout > decay * peak || -vout > decay * peak) begin
                    loud = t;
                    crossings = 0;
                end else if (vout * previous < 0.0) begin
                    crossings++;
                end
                previous = vout;

                m++;
                t = m * step;
                drive(t < width ? amplitude * $exp(-0.5 * ((t - 6.0 * sigma) / sigma) ** 2) : 0.0);
            end
        end
    endtask

    real frequencies[$], levels[$], phases[$];

    // the sum of the tones in frequencies, levels and phases, recorded from the first step
    task play(input logic enable, input real duration);
        real t, v;
        if (duration <= 0.0) $fatal(1, "napvhf_model_tb: %s needs +duration", mode);
        read_codes();
        if (codes.size() != 1) $fatal(1, "napvhf_model_tb: %s takes one code", mode);

        code = codes[0];
        en = enable;
        drive(0.0);
        for (int m = 0; m * step <= duration; m++) begin
            next_step();
            t = m * step;
            if (m % decimate == 0)
                $fwrite(out, "%.10e %.10e %.17e %.17e\n", t, inp - inn, outp, outn);
            t = (m + 1) * step;
            v = 0.0;
            foreach (frequencies[i]) v += levels[i] * $sin(2.0 * pi * frequencies[i] * t + phases[i]);
            drive(v);
        end
    endtask

    // two sines from zero phase
    task twotone;
        real f1, f2;
        int enable;
        f1 = real_plusarg("f1", 0.0);
        f2 = real_plusarg("f2", 0.0);
        if (f1 <= 0.0 || f2 <= 0.0) $fatal(1, "napvhf_model_tb: twotone needs +f1 and +f2");
        if (!$value$plusargs("enable=%d", enable)) enable = 1;
        frequencies = '{f1, f2};
        levels = '{amplitude, amplitude};
        phases = '{0.0, 0.0};
        play(enable != 0, real_plusarg("duration", 0.0));
    endtask

    // tones from a file of frequency, peak amplitude and phase lines
    task tones;
        string path;
        int file;
        real frequency, level, phase;
        if (!$value$plusargs("tones_file=%s", path)) $fatal(1, "napvhf_model_tb: tones needs +tones_file");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "napvhf_model_tb: cannot read the tone file %s", path);
        while ($fscanf(file, "%f %f %f", frequency, level, phase) == 3) begin
            frequencies.push_back(frequency);
            levels.push_back(level);
            phases.push_back(phase);
        end
        if (!$feof(file) || frequencies.size() == 0)
            $fatal(1, "napvhf_model_tb: %s is not a list of frequency, amplitude and phase", path);
        $fclose(file);
        play(1'b1, real_plusarg("duration", 0.0));
    endtask

    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "napvhf_model_tb: no +mode=impulse|twotone|tones");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "napvhf_model_tb: no +out=FILE");
        if ($value$plusargs("decimate=%d", decimate) && decimate < 1)
            $fatal(1, "napvhf_model_tb: +decimate must be at least 1");
        amplitude = real_plusarg("amplitude", amplitude);
        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "napvhf_model_tb: cannot write %s", out_path);

        #(0.5 * step * 1s);
        if (mode == "impulse") impulse();
        else if (mode == "twotone") twotone();
        else if (mode == "tones") tones();
        else $fatal(1, "napvhf_model_tb: unknown mode %s", mode);
        $fclose(out);
        $finish;
    end

endmodule
