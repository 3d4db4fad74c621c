// tb_orca_keyer: drives the real-number model of ORCA-KEYER and writes its port
// voltage as two columns (time in s, VPORT in V), the layout of an ngspice wrdata
// file of one vector, so the product's measurement code (orca.measure) reads it.
//
// Plusargs (the parameter file is the model's own, +params=FILE):
//   +out=FILE      waveform file (required)
//   +mode=M        on     control held on (CTLP = hi, CTLN = lo) from time 0
//                  off    control held off
//                  step   off, then a step to on at +tstep_ns with 100 ps linear edges
//                  gauss  one Gaussian control pulse centred at +t0_ns, sigma +sig_ns
//                         (complementary on CTLN, as the host drives it)
//                  pulses a train of Gaussian pulses of sigma +sig_ns whose centres
//                         (ns, rising, at least 2 sigma apart) are read from
//                         +pulses=FILE: a count, then that many numbers
//   +code=N        static trim code 0 to 15 (default 8)
//   +tstop_ns=T    length of the run (default 14)
//   +tstep_ns, +t0_ns, +sig_ns   (defaults 6, 5, 0.4)
//   +lo=V +hi=V    control levels (defaults 0 and 0.62 V, the host's fixed levels)
//   +every=N       write every N-th time step (default 2)
// The control is updated half a time step away from the model's steps, so the
// order of the two always blocks never matters. The time step is the parameter
// DT_PS (iverilog -P tb_orca_keyer.DT_PS=1.0 for long trains).

`timescale 1ps / 1fs

module tb_orca_keyer #(
    parameter real DT_PS = 0.5
);
    localparam integer NPMAX = 8192;     // most pulses of a train

    real ctlp, ctln, vport;
    logic [3:0] trim;

    orca_keyer #(.DT_PS(DT_PS)) dut (.CTLP(ctlp), .CTLN(ctln), .TRIM(trim), .VPORT(vport));

    string out_path, mode, pulses_path;
    integer fd, code, every, n, np, ip, k, r;
    real tstop_ns, tstep_ns, t0_ns, sig_ns, lo, hi, t_ns, x;
    real centre [0:NPMAX-1];             // pulse centres of a train, ns

    // control level as a share of the swing (0 = off, 1 = on) at time t (ns)
    function automatic real drive(input real t);
        real u;
        if (mode == "on") return 1.0;
        if (mode == "off") return 0.0;
        if (mode == "step") begin
            u = (t - tstep_ns) / 0.1;           // 100 ps linear edge
            if (u <= 0.0) return 0.0;
            if (u >= 1.0) return 1.0;
            return u;
        end
        if (mode == "pulses") begin
            // the pulses within 6 sigma of t; ip: the first that may still count
            while (ip < np && centre[ip] < t - 6.0 * sig_ns) ip++;
            u = 0.0;
            for (int j = ip; j < np && centre[j] <= t + 6.0 * sig_ns; j++)
                u += $exp(-0.5 * ((t - centre[j]) / sig_ns) ** 2);
            return u;
        end
        u = (t - t0_ns) / sig_ns;              // gauss
        return $exp(-0.5 * u * u);
    endfunction

    task automatic read_pulses(input string path);
        integer f;
        f = $fopen(path, "r");
        if (f == 0) $fatal(1, "tb_orca_keyer: pulse file '%s' cannot be opened", path);
        r = $fscanf(f, " %d", np);
        if (r != 1 || np < 1 || np > NPMAX) $fatal(1, "tb_orca_keyer: %s: bad pulse count", path);
        for (k = 0; k < np; k++) begin
            r = $fscanf(f, " %f", centre[k]);
            if (r != 1) $fatal(1, "tb_orca_keyer: %s: pulse %0d is not a number", path, k);
            if (k > 0 && !(centre[k] >= centre[k-1] + 2.0 * sig_ns))
                $fatal(1, "tb_orca_keyer: %s: pulse %0d is not 2 sigma after the one before", path, k);
        end
        $fclose(f);
    endtask

    initial begin
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "tb_orca_keyer: no +out=FILE");
        if (!$value$plusargs("mode=%s", mode)) mode = "on";
        if (mode != "on" && mode != "off" && mode != "step" && mode != "gauss" && mode != "pulses")
            $fatal(1, "tb_orca_keyer: unknown mode '%s'", mode);
        if (!$value$plusargs("code=%d", code)) code = 8;
        if (code < 0 || code > 15) $fatal(1, "tb_orca_keyer: code %0d is not 0 to 15", code);
        if (!$value$plusargs("tstop_ns=%f", tstop_ns)) tstop_ns = 14.0;
        if (!$value$plusargs("tstep_ns=%f", tstep_ns)) tstep_ns = 6.0;
        if (!$value$plusargs("t0_ns=%f", t0_ns)) t0_ns = 5.0;
        if (!$value$plusargs("sig_ns=%f", sig_ns)) sig_ns = 0.4;
        if (!$value$plusargs("lo=%f", lo)) lo = 0.0;
        if (!$value$plusargs("hi=%f", hi)) hi = 0.62;
        if (!$value$plusargs("every=%d", every)) every = 2;
        if (every < 1) $fatal(1, "tb_orca_keyer: every must be at least 1");
        np = 0;
        ip = 0;
        if (mode == "pulses") begin
            if (!$value$plusargs("pulses=%s", pulses_path)) $fatal(1, "tb_orca_keyer: mode pulses needs +pulses=FILE");
            read_pulses(pulses_path);
        end
        trim = code[3:0];
        x = drive(0.0);
        ctlp = lo + (hi - lo) * x;
        ctln = hi - (hi - lo) * x;
        fd = $fopen(out_path, "w");
        if (fd == 0) $fatal(1, "tb_orca_keyer: cannot write '%s'", out_path);
        n = 0;
        #(DT_PS / 2.0);
        forever begin
            t_ns = $realtime / 1000.0;
            x = drive(t_ns);
            ctlp = lo + (hi - lo) * x;
            ctln = hi - (hi - lo) * x;
            if (n % every == 0) $fdisplay(fd, "%.6e %.6e", t_ns * 1.0e-9, vport);
            n++;
            if (t_ns >= tstop_ns) begin
                $fclose(fd);
                $finish;
            end
            #(DT_PS);
        end
    end
endmodule
