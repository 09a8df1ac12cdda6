// Real-number model of napvhf: the differential voltages va and vb of the two gyrator nodes,
// with the node equations of the README, section "The model", and the parameter file that
// vhfmodel writes. inp - inn, code and en are sampled at every step boundary and held over
// the step that follows, so drive them between boundaries.
// The parameter file is parameter_file, or +params=FILE when parameter_file is empty.
`timescale 1ps / 1fs

module napvhf_model #(
    parameter string parameter_file = "",
    parameter real step = 50e-12
) (
    input real inp,
    input real inn,
    output real outp,
    output real outn,
    input logic [7:0] code,
    input logic en
);

    localparam real pi = 3.14159265358979323846;
    localparam int count = 66;

    // parameter file
    string path;
    string corner;
    string names[0:count-1];
    real values[0:count-1];
    bit seen[0:count-1];

    real vcm, vcm_off;
    real g1, tau1, k1;
    real g2, tau2, k2;
    real g3, k3;
    real ga, gb, ga_f2, gb_f2, ga3, gb3, ca, cb;
    real ca_bit[0:7], cb_bit[0:7];
    real ga_bit[0:7], gb_bit[0:7];
    real ga_f2_bit[0:7], gb_f2_bit[0:7];

    // node capacitances and conductances of the code in use
    real Ca, Cb, Ga, Gb, fc;
    logic [7:0] tuned_code = 8'bx;

    // state and inputs held over the step
    real va, vb;
    real vin, i3;
    bit enabled;

    function automatic string trimmed(string text);
        int first = 0;
        int last = text.len() - 1;
        while (first <= last && (text[first] == " " || text[first] == "\t" || text[first] == "\n"
                                 || text[first] == "\r"))
            first++;
        while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\n"
                                 || text[last] == "\r"))
            last--;
        if (first > last) return "";
        return text.substr(first, last);
    endfunction

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    // Accepts [+-]digits[.digits][(e|E)[+-]digits] and .digits forms only, so nan, inf,
    // hex and trailing characters are refused before atoreal, which would take a prefix.
    function automatic bit is_number(string text);
        int i = 0;
        int digits = 0;
        int length = text.len();
        if (i < length && (text[i] == "+" || text[i] == "-")) i++;
        while (i < length && is_digit(text[i])) begin
            i++;
            digits++;
        end
        if (i < length && text[i] == ".") begin
            i++;
            while (i < length && is_digit(text[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0) return 0;
        if (i < length && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < length && (text[i] == "+" || text[i] == "-")) i++;
            digits = 0;
            while (i < length && is_digit(text[i])) begin
                i++;
                digits++;
            end
            if (digits == 0) return 0;
        end
        return i == length;
    endfunction

    function automatic int index_of(string name);
        for (int n = 0; n < count; n++)
            if (names[n] == name) return n;
        return -1;
    endfunction

    function automatic real value_of(string name);
        return values[index_of(name)];
    endfunction

    task automatic name_parameters;
        string scalars[0:17];
        string banks[0:5];
        int n = 0;
        scalars = '{"vcm", "vcm_off", "g1", "tau1", "k1", "g2", "tau2", "k2", "g3", "k3",
                    "ga", "gb", "ga_f2", "gb_f2", "ga3", "gb3", "ca", "cb"};
        banks = '{"ca_bit", "cb_bit", "ga_bit", "gb_bit", "ga_f2_bit", "gb_f2_bit"};
        foreach (scalars[i]) begin
            names[n] = scalars[i];
            n++;
        end
        foreach (banks[i])
            for (int bit_index = 0; bit_index < 8; bit_index++) begin
                names[n] = $sformatf("%s%0d", banks[i], bit_index);
                n++;
            end
    endtask

    task automatic read_parameters;
        int file;
        int number = 0;
        int tokens;
        int index;
        string line, text, name, value, extra, missing;
        real x;

        path = parameter_file;
        if (path == "" && !$value$plusargs("params=%s", path))
            $fatal(1, "napvhf_model: no parameter file (set parameter_file or +params=FILE)");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "napvhf_model: cannot read the parameter file %s", path);
        name_parameters();
        corner = "";

        while ($fgets(line, file)) begin
            number++;
            text = trimmed(line);
            if (text == "" || text[0] == "#") continue;
            tokens = $sscanf(text, "%s %s %s", name, value, extra);
            if (tokens != 2)
                $fatal(1, "napvhf_model: %s line %0d: expected a name and a value, found '%s'",
                       path, number, text);
            if (name == "corner") begin
                if (corner != "") $fatal(1, "napvhf_model: %s line %0d: corner is repeated", path, number);
                corner = value;
                continue;
            end
            index = index_of(name);
            if (index < 0) $fatal(1, "napvhf_model: %s line %0d: unknown name %s", path, number, name);
            if (seen[index]) $fatal(1, "napvhf_model: %s line %0d: %s is repeated", path, number, name);
            if (!is_number(value))
                $fatal(1, "napvhf_model: %s line %0d: %s value '%s' is not a real number",
                       path, number, name, value);
            x = value.atoreal();
            if (x != x || x - x != 0.0)
                $fatal(1, "napvhf_model: %s line %0d: %s value '%s' is not finite", path, number, name, value);
            values[index] = x;
            seen[index] = 1;
        end
        $fclose(file);

        missing = "";
        for (int n = 0; n < count; n++)
            if (!seen[n]) missing = {missing, " ", names[n]};
        if (corner == "") missing = {missing, " corner"};
        if (missing != "") $fatal(1, "napvhf_model: %s lacks%s", path, missing);
        $display("napvhf_model: %s, corner %s", path, corner);

        vcm = value_of("vcm");
        vcm_off = value_of("vcm_off");
        g1 = value_of("g1");
        tau1 = value_of("tau1");
        k1 = value_of("k1");
        g2 = value_of("g2");
        tau2 = value_of("tau2");
        k2 = value_of("k2");
        g3 = value_of("g3");
        k3 = value_of("k3");
        ga = value_of("ga");
        gb = value_of("gb");
        ga_f2 = value_of("ga_f2");
        gb_f2 = value_of("gb_f2");
        ga3 = value_of("ga3");
        gb3 = value_of("gb3");
        ca = value_of("ca");
        cb = value_of("cb");
        for (int n = 0; n < 8; n++) begin
            ca_bit[n] = value_of($sformatf("ca_bit%0d", n));
            cb_bit[n] = value_of($sformatf("cb_bit%0d", n));
            ga_bit[n] = value_of($sformatf("ga_bit%0d", n));
            gb_bit[n] = value_of($sformatf("gb_bit%0d", n));
            ga_f2_bit[n] = value_of($sformatf("ga_f2_bit%0d", n));
            gb_f2_bit[n] = value_of($sformatf("gb_f2_bit%0d", n));
        end
        if (g1 * g2 <= 0.0) $fatal(1, "napvhf_model: %s: g1 g2 is %g, not positive", path, g1 * g2);
    endtask

    // node elements of a code
    task automatic tune(input logic [7:0] new_code);
        real Ga_f2, Gb_f2;
        if ($isunknown(new_code))
            $fatal(1, "napvhf_model: code %b is unknown with en high at %0t", new_code, $time);
        Ca = ca;
        Cb = cb;
        Ga = ga;
        Gb = gb;
        Ga_f2 = ga_f2;
        Gb_f2 = gb_f2;
        for (int n = 0; n < 8; n++)
            if (new_code[n]) begin
                Ca += ca_bit[n];
                Cb += cb_bit[n];
                Ga += ga_bit[n];
                Gb += gb_bit[n];
                Ga_f2 += ga_f2_bit[n];
                Gb_f2 += gb_f2_bit[n];
            end
        if (Ca <= 0.0 || Cb <= 0.0)
            $fatal(1, "napvhf_model: %s: code %0d gives Ca %g F, Cb %g F", path, new_code, Ca, Cb);
        fc = $sqrt(g1 * g2 / (Ca * Cb)) / (2.0 * pi);
        Ga += Ga_f2 * fc * fc;
        Gb += Gb_f2 * fc * fc;
        tuned_code = new_code;
    endtask

    // Node slopes. The cells see the node voltages behind their delays, taken with the slopes
    // of the same equations without the delays.
    task slopes(input real va, input real vb, output real dva, output real dvb);
        real va_delayed, vb_delayed, i1, i2, loss_a, loss_b;
        loss_a = Ga * va + ga3 * va * va * va;
        loss_b = Gb * vb + gb3 * vb * vb * vb;
        va_delayed = va - tau2 * (g1 * vb + k1 * vb * vb * vb - loss_a) / Ca;
        vb_delayed = vb - tau1 * (-(g2 * va + k2 * va * va * va) + i3 - loss_b) / Cb;
        i1 = g1 * vb_delayed + k1 * vb_delayed * vb_delayed * vb_delayed;
        i2 = g2 * va_delayed + k2 * va_delayed * va_delayed * va_delayed;
        dva = (i1 - loss_a) / Ca;
        dvb = (-i2 + i3 - loss_b) / Cb;
    endtask

    // classic RK4 on (va, vb) at the fixed step, 50 ps by default, with vin held over the step
    task advance;
        real a1, b1, a2, b2, a3, b3, a4, b4;
        slopes(va, vb, a1, b1);
        slopes(va + 0.5 * step * a1, vb + 0.5 * step * b1, a2, b2);
        slopes(va + 0.5 * step * a2, vb + 0.5 * step * b2, a3, b3);
        slopes(va + step * a3, vb + step * b3, a4, b4);
        va += step / 6.0 * (a1 + 2.0 * a2 + 2.0 * a3 + a4);
        vb += step / 6.0 * (b1 + 2.0 * b2 + 2.0 * b3 + b4);
    endtask

    initial begin
        read_parameters();
        outp = vcm_off;
        outn = vcm_off;

        // The first step runs disabled, so nothing is sampled at time 0, where it would race
        // the driver's own start.
        forever begin
            #(step * 1s);

            if (enabled) begin
                advance();
                outp = vcm + vb / 2.0;
                outn = vcm - vb / 2.0;
            end else begin
                va = 0.0;
                vb = 0.0;
                outp = vcm_off;
                outn = vcm_off;
            end

            enabled = en === 1'b1;
            if (enabled && code !== tuned_code) tune(code);
            vin = inp - inn;
            i3 = g3 * vin + k3 * vin * vin * vin;
        end
    end

endmodule
