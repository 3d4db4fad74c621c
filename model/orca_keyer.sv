// orca_keyer: real-number model of the ORCA-KEYER macro (4.00 GHz on-off keyer).
//
// Pins: CTLP, CTLN (control pin voltages, V), TRIM[3:0] (static trim code, TRIM[0]
// the LSB), VPORT (voltage across the 50 ohm port behind the off-core L-match, V).
// Supply, IREF, tank and match are inside the model's parameters, not pins.
//
// Equations, evaluated at a fixed time step dt (real-number modelling: `real`
// variables and an `always #DT` loop; no classes, no dynamic arrays):
//
//   f        = F[TRIM]                           carrier frequency per code (table)
//   phi(t+dt) = phi(t) + 2 pi f dt  (mod 2 pi)    carrier phase, integrated
//   vd       = CTLP - CTLN                        differential control
//   a_s      = A(vd)                              static envelope transfer from the
//                                                 pins through the driver and the
//                                                 attenuator to the port (table,
//                                                 linear between points, held at
//                                                 its ends): the driver's squaring
//                                                 of the Gaussian is in it
//   y1 += k (a_s - y1),  y2 += k (y1 - y2)        rise dynamics: two equal real
//   k  = 1 - exp(-dt/tau)                         poles (critically damped second
//                                                 order), 10-90% rise 3.357 tau
//   VPORT    = y2 sin(phi)                        the keyed carrier at the port
//
// Parameters come from a plain text file named by the plusarg +params=FILE, written
// by the model bench (benches/model_bench.py) into its run's own folder from block
// simulations at that corner. Its lines, in any order, '#' starting a comment line:
//
//   freq_hz F0 F1 ... F15         carrier frequency at codes 0 to 15, Hz
//   env_points N                  number of points of the envelope table (2 to 64)
//   env VD A                      N lines, VD rising: control CTLP - CTLN (V) and
//                                 the port amplitude (V peak) it holds statically
//   tau_s TAU                     time constant of the two rise poles, s
//
// A missing file, an unknown key, a short or unreadable line, a table out of order
// or a non-positive frequency or time constant stops the simulation with $fatal
// (exit status 1), never a default value.
//
// Not modelled: baseband feedthrough of the control edges, the off-state leakage
// beyond what the table's lowest point holds, the carrier's pulling between on and
// off states, harmonics, phase noise, start-up (the carrier runs from time 0), and
// any dependence on the control's common mode (only CTLP - CTLN counts).

`timescale 1ps / 1fs

module orca_keyer #(
    parameter real DT_PS = 0.5          // fixed time step, ps (500 steps a 4 GHz period)
) (
    input  real        CTLP,
    input  real        CTLN,
    input  logic [3:0] TRIM,
    output real        VPORT
);
    localparam real TWO_PI = 6.283185307179586;
    localparam integer NMAX = 64;
    localparam real DT = DT_PS * 1.0e-12;   // time step, s

    real F [0:15];                       // carrier frequency per code, Hz
    real ENV_VD [0:NMAX-1];              // control points, V (rising)
    real ENV_A [0:NMAX-1];               // port amplitude at each, V peak
    integer n_env;
    real tau;                            // rise pole time constant, s
    real k_lp;                           // 1 - exp(-dt/tau)

    real phi, a_s, y1, y2;

    // ---- the parameter file -------------------------------------------------
    function automatic void load_params(input string path);
        integer fd, r, i, got_f, got_tau, got_n, n_read;
        string key, line;
        real v0, v1;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "orca_keyer: parameter file '%s' cannot be opened", path);
        got_f = 0; got_tau = 0; got_n = 0; n_read = 0;
        while (!$feof(fd)) begin
            r = $fscanf(fd, " %s", key);
            if (r != 1) break;
            if (key.substr(0, 0) == "#") begin
                r = $fgets(line, fd);                       // the rest of a comment line
            end else if (key == "freq_hz") begin
                for (i = 0; i < 16; i++) begin
                    r = $fscanf(fd, " %f", v0);
                    if (r != 1) $fatal(1, "orca_keyer: %s: freq_hz needs 16 numbers", path);
                    if (!(v0 > 0.0)) $fatal(1, "orca_keyer: %s: freq_hz[%0d] is not positive", path, i);
                    F[i] = v0;
                end
                got_f = 1;
            end else if (key == "env_points") begin
                r = $fscanf(fd, " %d", n_env);
                if (r != 1 || n_env < 2 || n_env > NMAX)
                    $fatal(1, "orca_keyer: %s: env_points must be 2 to %0d", path, NMAX);
                got_n = 1;
            end else if (key == "env") begin
                if (!got_n) $fatal(1, "orca_keyer: %s: env before env_points", path);
                if (n_read >= n_env) $fatal(1, "orca_keyer: %s: more env lines than env_points", path);
                r = $fscanf(fd, " %f %f", v0, v1);
                if (r != 2) $fatal(1, "orca_keyer: %s: env needs two numbers", path);
                if (n_read > 0 && !(v0 > ENV_VD[n_read-1]))
                    $fatal(1, "orca_keyer: %s: env control points must rise", path);
                if (v1 < 0.0) $fatal(1, "orca_keyer: %s: negative amplitude in env", path);
                ENV_VD[n_read] = v0;
                ENV_A[n_read] = v1;
                n_read++;
            end else if (key == "tau_s") begin
                r = $fscanf(fd, " %f", v0);
                if (r != 1 || !(v0 > 0.0)) $fatal(1, "orca_keyer: %s: tau_s must be a positive number", path);
                tau = v0;
                got_tau = 1;
            end else begin
                $fatal(1, "orca_keyer: %s: unknown key '%s'", path, key);
            end
        end
        $fclose(fd);
        if (!got_f) $fatal(1, "orca_keyer: %s: no freq_hz line", path);
        if (!got_tau) $fatal(1, "orca_keyer: %s: no tau_s line", path);
        if (!got_n || n_read != n_env) $fatal(1, "orca_keyer: %s: env table incomplete", path);
    endfunction

    // ---- the static envelope transfer A(vd) ----------------------------------
    function automatic real env_static(input real vd);
        integer i;
        real w;
        if (vd <= ENV_VD[0]) return ENV_A[0];
        if (vd >= ENV_VD[n_env-1]) return ENV_A[n_env-1];
        for (i = 1; i < n_env; i++)
            if (vd <= ENV_VD[i]) begin
                w = (vd - ENV_VD[i-1]) / (ENV_VD[i] - ENV_VD[i-1]);
                return ENV_A[i-1] + w * (ENV_A[i] - ENV_A[i-1]);
            end
        return ENV_A[n_env-1];
    endfunction

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "orca_keyer: no +params=FILE plusarg");
        load_params(path);
        k_lp = 1.0 - $exp(-DT / tau);
        phi = 0.0;
        a_s = env_static(CTLP - CTLN);
        y1 = a_s;                           // the envelope starts settled at the
        y2 = a_s;                           // control's initial level
        VPORT = 0.0;
    end

    // ---- one time step -------------------------------------------------------
    always #(DT_PS) begin
        if ($isunknown(TRIM)) $fatal(1, "orca_keyer: TRIM is unknown at %0t", $time);
        phi = phi + TWO_PI * F[TRIM] * DT;
        if (phi >= TWO_PI) phi = phi - TWO_PI;
        a_s = env_static(CTLP - CTLN);
        y1 = y1 + k_lp * (a_s - y1);
        y2 = y2 + k_lp * (y1 - y2);
        VPORT = y2 * $sin(phi);
    end
endmodule
