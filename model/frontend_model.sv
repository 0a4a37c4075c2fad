// Front end real-number model

module frontend_model (
    input  logic clk,
    input  logic p1n,
    input  logic p2,
    input  logic po1n,
    input  logic settlen,
    input  logic presetn,
    input  real  vin,
    output real  vout
);

    // Differential-mode quantities throughout: every capacitor and resistor is one side's,
    // and every voltage is P minus N. The values are the model bench's at tt on the extracted core,
    // replaced by +model_params=FILE.
    real re       = 51e3;       // electrode resistance
    real ce       = 47e-9;      // electrode capacitance
    real cin      = 10.49e-12;  // input capacitor, A to S
    real cfb      = 104.8e-15;  // feedback capacitor, Y to S
    real cp       = 0.952e-12;  // everything else at S: pair gates, array strays
    real rp       = 27e12;      // pseudo-resistor, S to Y
    real rsettle  = 20e6;       // settle device, S to VCM_REF
    real rpreset  = 405e3;      // preset device, S to VCM_REF
    real gm1      = 51.9e-6;    // input pair transconductance
    real cm       = 15.59e-12;  // Miller capacitor
    real a0       = 2.97e6;     // OTA DC gain
    real f2       = 2.8e6;      // OTA second pole, Hz
    real vos_pair = 0.0;        // pair offset, chopped by CHout
    real vos_res  = 0.0;        // offset after CHout, referred to S
    real noise_density = 64.7e-9; // input noise density, V/rtHz, flat up to the noise corner
    real noise_corner = 8e3;    // two poles that keep the chopper from folding the source's own noise
    real swing    = 1.5;        // differential output limit, assumed and not simulated
    real step     = 195.3125e-9;
    longint unsigned noise_seed = 64'd1;

    // Node voltages
    real ve;    // electrode pins
    real va;    // Cin bottom plates, after CHin
    real vs;    // summing nodes
    real vy;    // Cfb plates, after CHfb
    real v1;    // Miller integrator
    real vo;    // output, after the second pole
    real source_old;

    // Switch states
    integer m_in;
    integer m_out;
    logic   settle;
    logic   preset;

    // Noise generator state
    longint unsigned state;
    real    spare;
    logic   has_spare;
    real    noise_1;
    real    noise_2;

    // Read the parameter file
    initial begin : read_parameters
        string path;
        string name;
        real value;
        integer fd;
        integer count;

        ve = 0.0; va = 0.0; vs = 0.0; vy = 0.0; v1 = 0.0; vo = 0.0; source_old = 0.0;
        has_spare = 1'b0;
        spare = 0.0;
        noise_1 = 0.0;
        noise_2 = 0.0;
        if ($value$plusargs("model_params=%s", path)) begin
            fd = $fopen(path, "r");
            if (fd == 0) begin
                $display("frontend_model: error: cannot open %s", path);
                $fatal(1);
            end
            while (!$feof(fd)) begin
                count = $fscanf(fd, "%s %f\n", name, value);
                if (count == 2) set_parameter(name, value);
                else if (count > 0) begin
                    $display("frontend_model: error: unreadable line after %s in %s", name, path);
                    $fatal(1);
                end
            end
            $fclose(fd);
        end
        state = noise_seed ^ 64'h9E37_79B9_7F4A_7C15;
        vout = 0.0;
    end

    // Set one parameter by name
    // An if chain rather than a case on the string, which Icarus cannot run.
    task automatic set_parameter(input string name, input real value);
        if (name == "re") re = value;
        else if (name == "ce") ce = value;
        else if (name == "cin") cin = value;
        else if (name == "cfb") cfb = value;
        else if (name == "cp") cp = value;
        else if (name == "rp") rp = value;
        else if (name == "rsettle") rsettle = value;
        else if (name == "rpreset") rpreset = value;
        else if (name == "gm1") gm1 = value;
        else if (name == "cm") cm = value;
        else if (name == "a0") a0 = value;
        else if (name == "f2") f2 = value;
        else if (name == "vos_pair") vos_pair = value;
        else if (name == "vos_res") vos_res = value;
        else if (name == "noise_density") noise_density = value;
        else if (name == "noise_corner") noise_corner = value;
        else if (name == "swing") swing = value;
        else if (name == "noise_seed") noise_seed = longint'(value);
        else begin
            $display("frontend_model: error: unknown parameter %s", name);
            $fatal(1);
        end
    endtask

    // Draw a unit normal deviate (xorshift64*, then Box-Muller)
    function automatic real uniform();
        longint unsigned bits;
        state = state ^ (state >> 12);
        state = state ^ (state << 25);
        state = state ^ (state >> 27);
        bits = state * 64'h2545_F491_4F6C_DD1D;
        return (real'(bits >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal();
        real radius;
        real angle;
        if (has_spare) begin
            has_spare = 1'b0;
            return spare;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * 3.14159265358979 * uniform();
        spare = radius * $sin(angle);
        has_spare = 1'b1;
        return radius * $cos(angle);
    endfunction

    // Take one step on every clock edge
    always @(posedge clk or negedge clk) begin : advance
        real source;
        real leak;
        real q_s;
        real det;
        real a11, a12, a21, a22, b1, b2;
        real ve_next, vs_next, va_next, vy_next;
        real q_e, g_e;
        real u;
        real target;
        real noise_pole;

        noise_pole = 1.0 - $exp(-2.0 * 3.14159265358979 * noise_corner * step);

        // Decode the phases as the clock buffers do
        m_in   = !p1n ? 1 : (p2 ? -1 : 0);
        m_out  = !po1n ? 1 : -1;
        settle = !settlen;
        preset = !presetn;

        // Input-referred noise: white at the step rate, then two poles at the noise corner. The .noise
        // density already holds what the chopper folds to baseband, so it must not be folded again.
        noise_1 = noise_1 + (noise_density * $sqrt(0.5 / step) * normal() - noise_1) * noise_pole;
        noise_2 = noise_2 + (noise_1 - noise_2) * noise_pole;
        source = vin + noise_2;

        // Feedback through CHfb, crossed in phase 2
        vy_next = -m_out * vo;

        // Charge lost from S through the pseudo-resistors and the settle and preset devices
        leak = step * ((vs - vy) / rp
                       + (settle ? vs / rsettle : 0.0)
                       + (preset ? vs / rpreset : 0.0));

        // Charge on the S plates, carried across the step
        q_s = cin * (vs - va) + cfb * (vs - vy) + cp * vs - leak;

        // Charge on the pin plates of the electrode capacitors
        q_e = ce * (ve - source_old);
        g_e = ce + step / re;

        if (m_in != 0) begin
            // CHin closed: the pins and A are one node, solved together with S
            a11 = cin + cfb + cp;
            a12 = -cin * m_in;
            b1  = q_s + cfb * vy_next;
            a21 = -cin * m_in;
            a22 = g_e + cin;
            b2  = g_e * source + q_e + m_in * cin * (va - vs);
            det = a11 * a22 - a12 * a21;
            vs_next = (b1 * a22 - a12 * b2) / det;
            ve_next = (a11 * b2 - a21 * b1) / det;
            va_next = m_in * ve_next;
        end else begin
            // Gap: A floats and keeps the charge on Cin, the pins relax to the source
            vs_next = (q_s - cin * (vs - va) + cfb * vy_next) / (cfb + cp);
            ve_next = (g_e * source + q_e) / g_e;
            va_next = vs_next + (va - vs);
        end
        vs = vs_next;
        ve = ve_next;
        va = va_next;
        vy = vy_next;
        source_old = source;

        // Pair and CHout, then the Miller integrator with finite gain
        u = m_out * (vs + vos_pair) + vos_res;
        target = a0 * u;
        v1 = target + (v1 - target) * $exp(-step * gm1 / (cm * a0));

        // Second pole and the output swing
        vo = v1 + (vo - v1) * $exp(-step * 2.0 * 3.14159265358979 * f2);
        if (vo > swing) vo = swing;
        if (vo < -swing) vo = -swing;
        if (v1 > swing) v1 = swing;
        if (v1 < -swing) v1 = -swing;
        vout = vo;
    end

endmodule
