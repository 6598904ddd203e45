// Real-number model of the jerk core, in units of Vu and tau.
// Each rising edge of clk integrates one sample period with fixed RK4 steps and
// then samples the sign of x into raw_bit, like the strobed comparator.
// Parameters come from plusargs (+a=0.78 and so on), so one build serves every
// corner's fit. Noise is a seeded Gaussian kick on each state at every step.
module jerk_model (
    input  logic clk,
    input  logic rst_n,
    output logic raw_bit,
    output real  x_vu
);

    // fitted parameters
    real a          = 0.78;   // gc RS
    real tau_ns     = 1.6;    // C / gm
    real k_y        = 1.0;    // copy weight of y, relative to z
    real k_x        = 1.0;    // copy weight of x, relative to z
    real sat_y      = 1.0e3;  // copy saturation of y (Vu)
    real sat_x      = 1.0e3;  // copy saturation of x (Vu)
    real delta      = 1.0;    // sign current above the trip over that below
    real width      = 0.02;   // sign transition width (Vu)
    real lag        = 0.0;    // pole at vs (tau)
    real sign_lag   = 0.0;    // delay of the sign path, as a pole (tau)
    real leak       = 0.0;    // 1 / integrator DC gain
    real trip       = 0.0;    // sign trip offset (Vu)
    real offset     = 0.0;    // summing-node offset (Vu)
    real noise      = 0.01;   // rms kick on x per sqrt(tau) (Vu)
    real noise_y    = 0.0;    // rms kick on y per sqrt(tau) (Vu)
    real noise_z    = 0.0;    // rms kick on z per sqrt(tau) (Vu)
    // With +profile=1 every copy, z included, has its own weight and tanh
    // level on each side of vm (+k_z_plus, +sat_x_minus and so on), in place
    // of k_y, sat_y, k_x and sat_x.
    int  profile    = 0;
    real weight[3][2];        // copy (z, y, x), side (plus, minus), relative to a
    real level[3][2];         // tanh level of that copy and side (Vu)
    real sample_ns  = 100.0;
    real step_tau   = 0.04;
    real x_start    = 0.1;
    int  seed       = 1;

    real x, y, z, u, s;
    real high, low;
    int  steps;
    real dt;
    longint unsigned rng;
    real spare;
    bit  have_spare;

    // sign with asymmetry and finite slope
    function automatic real sign_current(real v);
        real t;
        t = tanh_r((v - trip) / width);
        return (t > 0.0) ? high * t : low * t;
    endfunction

    function automatic real tanh_r(real v);
        real e;
        if (v > 20.0) return 1.0;
        if (v < -20.0) return -1.0;
        e = $exp(2.0 * v);
        return (e - 1.0) / (e + 1.0);
    endfunction

    // copy output of one state, each side with its own weight and saturation
    function automatic real copy(int state, real v);
        int side;
        side = (v < 0.0) ? 1 : 0;
        return weight[state][side] * level[state][side] * tanh_r(v / level[state][side]);
    endfunction

    // summing node before the pole at vs
    function automatic real drive(real xs, real ys, real zs, real ss);
        real copies;
        if (profile != 0)
            copies = copy(0, zs) + copy(1, ys) + copy(2, xs);
        else
            copies = zs + k_y * sat_y * tanh_r(ys / sat_y) + k_x * sat_x * tanh_r(xs / sat_x);
        return copies - ((sign_lag > 1.0e-6) ? ss : sign_current(xs)) + offset;
    endfunction

    // x' = y - e x, y' = z - e y, z' = -a u - e z, lag u' = drive - u, sign_lag s' = f(x) - s
    task automatic rate(input real xs, ys, zs, us, ss,
                        output real dx, dy, dz, du, ds);
        real d;
        d = drive(xs, ys, zs, ss);
        ds = (sign_lag > 1.0e-6) ? (sign_current(xs) - ss) / sign_lag : 0.0;
        dx = ys - leak * xs;
        dy = zs - leak * ys;
        if (lag > 1.0e-6) begin
            dz = -a * us - leak * zs;
            du = (d - us) / lag;
        end else begin
            dz = -a * d - leak * zs;
            du = 0.0;
        end
    endtask

    task automatic rk4_step();
        real k1x, k1y, k1z, k1u, k1s, k2x, k2y, k2z, k2u, k2s;
        real k3x, k3y, k3z, k3u, k3s, k4x, k4y, k4z, k4u, k4s;
        real h;
        h = 0.5 * dt;
        rate(x, y, z, u, s, k1x, k1y, k1z, k1u, k1s);
        rate(x + h * k1x, y + h * k1y, z + h * k1z, u + h * k1u, s + h * k1s,
             k2x, k2y, k2z, k2u, k2s);
        rate(x + h * k2x, y + h * k2y, z + h * k2z, u + h * k2u, s + h * k2s,
             k3x, k3y, k3z, k3u, k3s);
        rate(x + dt * k3x, y + dt * k3y, z + dt * k3z, u + dt * k3u, s + dt * k3s,
             k4x, k4y, k4z, k4u, k4s);
        x = x + dt / 6.0 * (k1x + 2.0 * k2x + 2.0 * k3x + k4x);
        y = y + dt / 6.0 * (k1y + 2.0 * k2y + 2.0 * k3y + k4y);
        z = z + dt / 6.0 * (k1z + 2.0 * k2z + 2.0 * k3z + k4z);
        u = u + dt / 6.0 * (k1u + 2.0 * k2u + 2.0 * k3u + k4u);
        s = s + dt / 6.0 * (k1s + 2.0 * k2s + 2.0 * k3s + k4s);
        x = x + noise * $sqrt(dt) * gaussian();
        // Drawn only when set, so that a run without them keeps its sequence
        if (noise_y > 0.0) y = y + noise_y * $sqrt(dt) * gaussian();
        if (noise_z > 0.0) z = z + noise_z * $sqrt(dt) * gaussian();
    endtask

    // xorshift64* and Box-Muller, so the draw is the same on every simulator
    function automatic real uniform();
        rng = rng ^ (rng >> 12);
        rng = rng ^ (rng << 25);
        rng = rng ^ (rng >> 27);
        return (real'((rng * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real r, phi;
        if (have_spare) begin
            have_spare = 1'b0;
            return spare;
        end
        r = $sqrt(-2.0 * $ln(uniform()));
        phi = 6.283185307179586 * uniform();
        spare = r * $sin(phi);
        have_spare = 1'b1;
        return r * $cos(phi);
    endfunction

    task automatic restart();
        x = x_start;
        y = 0.0;
        z = 0.0;
        u = 0.0;
        s = 0.0;
        rng = 64'h9E3779B97F4A7C15 ^ longint'(seed);
        have_spare = 1'b0;
        spare = 0.0;
    endtask

    initial begin
        void'($value$plusargs("a=%f", a));
        void'($value$plusargs("tau_ns=%f", tau_ns));
        void'($value$plusargs("k_y=%f", k_y));
        void'($value$plusargs("k_x=%f", k_x));
        void'($value$plusargs("sat_y=%f", sat_y));
        void'($value$plusargs("sat_x=%f", sat_x));
        void'($value$plusargs("delta=%f", delta));
        void'($value$plusargs("width=%f", width));
        void'($value$plusargs("lag=%f", lag));
        void'($value$plusargs("sign_lag=%f", sign_lag));
        void'($value$plusargs("leak=%f", leak));
        void'($value$plusargs("trip=%f", trip));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("noise=%f", noise));
        void'($value$plusargs("noise_y=%f", noise_y));
        void'($value$plusargs("noise_z=%f", noise_z));
        void'($value$plusargs("profile=%d", profile));
        foreach (weight[state, side]) begin
            weight[state][side] = 1.0;
            level[state][side] = 1.0e3;
        end
        void'($value$plusargs("k_z_plus=%f", weight[0][0]));
        void'($value$plusargs("sat_z_plus=%f", level[0][0]));
        void'($value$plusargs("k_z_minus=%f", weight[0][1]));
        void'($value$plusargs("sat_z_minus=%f", level[0][1]));
        void'($value$plusargs("k_y_plus=%f", weight[1][0]));
        void'($value$plusargs("sat_y_plus=%f", level[1][0]));
        void'($value$plusargs("k_y_minus=%f", weight[1][1]));
        void'($value$plusargs("sat_y_minus=%f", level[1][1]));
        void'($value$plusargs("k_x_plus=%f", weight[2][0]));
        void'($value$plusargs("sat_x_plus=%f", level[2][0]));
        void'($value$plusargs("k_x_minus=%f", weight[2][1]));
        void'($value$plusargs("sat_x_minus=%f", level[2][1]));
        void'($value$plusargs("sample_ns=%f", sample_ns));
        void'($value$plusargs("step_tau=%f", step_tau));
        void'($value$plusargs("x_start=%f", x_start));
        void'($value$plusargs("seed=%d", seed));

        // A delta of 1 gives the ideal levels of +-1.
        high = 2.0 * delta / (1.0 + delta);
        low = 2.0 / (1.0 + delta);

        // whole steps per sample, the step shortened to fit
        steps = int'($ceil(sample_ns / tau_ns / step_tau));
        if (steps < 1) steps = 1;
        dt = sample_ns / tau_ns / real'(steps);
        restart();
        raw_bit = 1'b0;
        x_vu = x;
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            restart();
            raw_bit <= 1'b0;
        end else begin
            for (int i = 0; i < steps; i++) rk4_step();
            raw_bit <= (x > 0.0);
        end
        x_vu <= x;
    end

endmodule
