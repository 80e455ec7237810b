`timescale 1ns / 1ps

module modulator_model (
    input  logic DRV,
    input  logic DRV_B,
    input  logic REF,
    input  logic REF_B,
    input  logic CMP_CLK,
    input  logic CMFB_P1,
    input  logic CMFB_P2,
    input  logic INT_RST,
    output logic CMP
);

    import complex_math::*;
    import file_parameters::*;

    localparam int HARMONICS = 199;
    localparam int TERMS = (HARMONICS + 1) / 2;
    localparam real DRIVE_HZ = 500e3;
    localparam longint PERIOD_PS = 2000000;
    localparam real PI = 3.14159265358979323846;
    localparam int CACHE_SIZE = 4096;

    localparam int HALF_P = 0;
    localparam int HALF_N = 1;
    localparam int OFFSET = 2;

    // parameters
    real vdd;
    real drive_ohm;
    real chopper_ohm;
    real drive_delay;
    real drive_lag;
    real reference_delay;
    real cint;
    real r2;
    real c2;
    real rz;
    real input_resistance;
    real ota1_offset;
    real comparator_offset;
    integer impedance_count;
    real impedance_re [0:TERMS-1];
    real impedance_im [0:TERMS-1];

    // periodic charge of each source: Q(tau) = -sum over k of Re(coefficient e^(j k w tau))
    real coefficient_re [0:2][0:TERMS-1];
    real coefficient_im [0:2][0:TERMS-1];

    // admittance of each half's Cp arm seen from its virtual ground, over w
    real admittance_re [0:1][0:TERMS-1];
    real admittance_im [0:1][0:TERMS-1];

    // charge by instant within the period
    bit     cache_filled  [0:CACHE_SIZE-1];
    integer cache_kind    [0:CACHE_SIZE-1];
    longint cache_instant [0:CACHE_SIZE-1];
    real    cache_value   [0:CACHE_SIZE-1];
    integer cache_entries = 0;

    // loop state
    real    integrator_output = 0.0;
    real    integrator2_state = 0.0;
    real    integrator2_output = 0.0;
    real    integrator_start = 0.0;
    real    integrator2_start = 0.0;
    bit     reset_held = 1'b1;
    bit     chopper_straight = 1'b0;
    longint last_ps = 0;
    longint drive_origin_p = 0;
    longint drive_origin_n = 0;
    longint chopper_origin = 0;
    bit     offset_deferred = 1'b0;
    longint deferred_from = 0;
    bit     drive_seen = 1'b0;
    event   strobe;

    // bridge drive and chopper gates, delayed from the logic
    logic drive_p;
    logic drive_n;
    logic straight;

    function automatic longint now_ps();
        return longint'($realtime * 1000.0);
    endfunction

    function automatic longint instant(input longint time_ps, input longint origin_ps);
        longint offset;
        offset = (time_ps - origin_ps) % PERIOD_PS;
        return offset < 0 ? offset + PERIOD_PS : offset;
    endfunction

    // one half of the bridge at every odd harmonic
    task automatic bridge_half(input integer half, input string name);
        integer series_count;
        integer parallel_count;
        real    series_resistance [];
        real    series_node [];
        real    parallel_resistance [];
        real    parallel_node [];
        real    cs;
        real    cp;
        integer k;
        real    w;
        real    ar, ai, br, bi, cr, ci, dr, di;
        real    pa_r, pa_i, pb_r, pb_i, pc_r, pc_i, pd_r, pd_i;
        real    arm_r, arm_i;
        real    branch_r, branch_i;
        real    branch_y_r, branch_y_i;
        real    load_r, load_i;
        real    denominator_r, denominator_i;
        real    current_r, current_i;
        real    back_r, back_i;
        real    x_r, x_i;
        real    total_r, total_i;
        real    amplitude;

        series_count = parameter_count({name, "_series_segments"});
        parallel_count = parameter_count({name, "_parallel_segments"});
        series_resistance = new[series_count];
        series_node = new[series_count + 1];
        parallel_resistance = new[parallel_count];
        parallel_node = new[parallel_count + 1];
        for (int i = 0; i < series_count; i++)
            series_resistance[i] = parameter_value($sformatf("%s_series_resistance_%0d", name, i));
        for (int i = 0; i <= series_count; i++)
            series_node[i] = parameter_value($sformatf("%s_series_node_%0d", name, i));
        for (int i = 0; i < parallel_count; i++)
            parallel_resistance[i] = parameter_value($sformatf("%s_parallel_resistance_%0d", name, i));
        for (int i = 0; i <= parallel_count; i++)
            parallel_node[i] = parameter_value($sformatf("%s_parallel_node_%0d", name, i));
        cs = parameter_value({name, "_cs"});
        cp = parameter_value({name, "_cp"});
        if (cs <= 0.0 || cp <= 0.0)
            $fatal(1, "modulator_model: %s_cs and %s_cp must be positive", name, name);

        for (int m = 0; m < TERMS; m++) begin
            k = 2 * m + 1;
            w = 2.0 * PI * DRIVE_HZ * k;

            // series arm from the drive to X: drive resistance, Rs line, Cs
            ar = 1.0; ai = 0.0; br = 0.0; bi = 0.0; cr = 0.0; ci = 0.0; dr = 1.0; di = 0.0;
            series(ar, ai, br, bi, cr, ci, dr, di, drive_ohm, 0.0);
            shunt(ar, ai, br, bi, cr, ci, dr, di, 0.0, w * series_node[0]);
            for (int i = 0; i < series_count; i++) begin
                series(ar, ai, br, bi, cr, ci, dr, di, series_resistance[i], 0.0);
                shunt(ar, ai, br, bi, cr, ci, dr, di, 0.0, w * series_node[i + 1]);
            end
            series(ar, ai, br, bi, cr, ci, dr, di, 0.0, -1.0 / (w * cs));

            // parallel arm from X to VCMI, an AC ground, so X sees d / b
            pa_r = 1.0; pa_i = 0.0; pb_r = 0.0; pb_i = 0.0; pc_r = 0.0; pc_i = 0.0; pd_r = 1.0; pd_i = 0.0;
            shunt(pa_r, pa_i, pb_r, pb_i, pc_r, pc_i, pd_r, pd_i, 0.0, w * parallel_node[0]);
            for (int i = 0; i < parallel_count; i++) begin
                series(pa_r, pa_i, pb_r, pb_i, pc_r, pc_i, pd_r, pd_i, parallel_resistance[i], 0.0);
                shunt(pa_r, pa_i, pb_r, pb_i, pc_r, pc_i, pd_r, pd_i, 0.0, w * parallel_node[i + 1]);
            end
            divide(pd_r, pd_i, pb_r, pb_i, arm_r, arm_i);

            // Cp branch into the virtual ground through the chopper and Zin(k)
            branch_r = chopper_ohm + impedance_re[m < impedance_count ? m : impedance_count - 1];
            branch_i = impedance_im[m < impedance_count ? m : impedance_count - 1] - 1.0 / (w * cp);
            divide(1.0, 0.0, branch_r, branch_i, branch_y_r, branch_y_i);

            // Cp current for a unit drive phasor
            load_r = branch_y_r + arm_r;
            load_i = branch_y_i + arm_i;
            denominator_r = ar;
            denominator_i = ai;
            multiply_add(denominator_r, denominator_i, br, bi, load_r, load_i);
            divide(branch_y_r, branch_y_i, denominator_r, denominator_i, current_r, current_i);

            // square wave from VSS to VDD: 2 VDD / (pi k) at harmonic k
            amplitude = 2.0 * vdd / (PI * k);
            coefficient_re[half][m] = amplitude * current_r / w;
            coefficient_im[half][m] = amplitude * current_i / w;

            // seen from the virtual ground: the Cp branch, then X to AC ground through both arms
            divide(ar, ai, br, bi, back_r, back_i);
            divide(1.0, 0.0, back_r + arm_r, back_i + arm_i, x_r, x_i);
            divide(1.0, 0.0, branch_r + x_r, branch_i + x_i, total_r, total_i);
            admittance_re[half][m] = total_r / w;
            admittance_im[half][m] = total_i / w;
        end
    endtask

    // ota1's offset puts the virtual grounds at +-offset/2, which the chopper turns into a
    // square wave of that amplitude at each Cp arm, in phase with the straight switches
    task automatic offset_source();
        real amplitude;
        integer k;
        for (int m = 0; m < TERMS; m++) begin
            k = 2 * m + 1;
            amplitude = -0.5 * ota1_offset * 4.0 / (PI * k);
            coefficient_re[OFFSET][m] = amplitude * (admittance_re[HALF_P][m] + admittance_re[HALF_N][m]);
            coefficient_im[OFFSET][m] = amplitude * (admittance_im[HALF_P][m] + admittance_im[HALF_N][m]);
        end
    endtask

    // periodic charge of one source at an instant of the period, cached
    function automatic real charge_at(input integer kind, input longint instant_ps);
        integer slot;
        real    tau;
        real    theta;
        real    sum;

        slot = (instant_ps + 1031 * kind) % CACHE_SIZE;
        while (cache_filled[slot]) begin
            if (cache_kind[slot] == kind && cache_instant[slot] == instant_ps)
                return cache_value[slot];
            slot = (slot + 1) % CACHE_SIZE;
        end

        tau = instant_ps * 1e-12;
        sum = 0.0;
        for (int m = 0; m < TERMS; m++) begin
            theta = 2.0 * PI * DRIVE_HZ * (2 * m + 1) * tau;
            sum = sum - (coefficient_re[kind][m] * $cos(theta) - coefficient_im[kind][m] * $sin(theta));
        end

        // a full cache keeps its entries and computes the rest each time
        if (cache_entries < CACHE_SIZE / 2) begin
            cache_filled[slot] = 1'b1;
            cache_kind[slot] = kind;
            cache_instant[slot] = instant_ps;
            cache_value[slot] = sum;
            cache_entries++;
        end
        return sum;
    endfunction

    // offset charge of the chopper's square wave that began at its last rising edge, counted
    // where that wave agrees with the chopper. A low phase that outlasts the wave is counted
    // at the next rising edge with the next wave, so that a change of reference keeps the
    // offset's sign on every stretch of the period.
    function automatic real offset_charge(input longint from_ps, input longint to_ps);
        longint window_start;
        longint window_end;
        longint start;
        longint stop;

        if (ota1_offset == 0.0)
            return 0.0;
        window_start = chopper_origin + (chopper_straight ? 0 : PERIOD_PS / 2);
        window_end = window_start + PERIOD_PS / 2;
        if (!chopper_straight && to_ps > window_end && !offset_deferred) begin
            offset_deferred = 1'b1;
            deferred_from = from_ps > window_end ? from_ps : window_end;
        end
        start = from_ps > window_start ? from_ps : window_start;
        stop = to_ps < window_end ? to_ps : window_end;
        if (start >= stop)
            return 0.0;
        return charge_at(OFFSET, instant(stop, chopper_origin)) - charge_at(OFFSET, instant(start, chopper_origin));
    endfunction

    // the deferred end of a low phase, on the wave that begins now
    task automatic settle_offset();
        longint now;
        longint start;
        real    charge;

        now = now_ps();
        start = deferred_from > now - PERIOD_PS / 2 ? deferred_from : now - PERIOD_PS / 2;
        offset_deferred = 1'b0;
        if (reset_held || start >= now)
            return;
        charge = charge_at(OFFSET, 0) - charge_at(OFFSET, instant(start, now));
        integrator_output = integrator_output + charge / cint;
        integrator2_output = -(rz / r2) * integrator_output + integrator2_state;
    endtask

    // both integrators from the last event to now
    task automatic advance();
        longint now;
        real    charge_p;
        real    charge_n;
        real    charge_offset;
        real    differential;
        real    previous;

        now = now_ps();
        if (reset_held) begin
            integrator_output = 0.0;
            integrator2_state = 0.0;
        end else begin
            charge_p = charge_at(HALF_P, instant(now, drive_origin_p)) - charge_at(HALF_P, instant(last_ps, drive_origin_p));
            charge_n = charge_at(HALF_N, instant(now, drive_origin_n)) - charge_at(HALF_N, instant(last_ps, drive_origin_n));
            charge_offset = offset_charge(last_ps, now);

            // straight while REF is high, crossed while it is low
            differential = (chopper_straight ? 1.0 : -1.0) * (charge_p - charge_n + charge_offset);

            // the input resistors to VCMI sit after the chopper and carry the offset straight in
            differential = differential - ota1_offset / input_resistance * (now - last_ps) * 1e-12;

            // charge into vg_p pulls int_p down
            previous = integrator_output;
            integrator_output = previous - differential / cint;
            integrator2_state = integrator2_state
                - (now - last_ps) * 1e-12 * 0.5 * (previous + integrator_output) / (r2 * c2);
        end
        integrator2_output = -(rz / r2) * integrator_output + integrator2_state;
        last_ps = now;
    endtask

    // parameters
    initial begin
        string path;

        CMP = 1'b0;
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "modulator_model: give the parameter file with +parameters=PATH");
        load_parameters(path);
        vdd = parameter_value("vdd");
        drive_ohm = parameter_value("drive_ohm");
        chopper_ohm = parameter_value("chopper_ohm");
        drive_delay = parameter_value("drive_delay");
        drive_lag = parameter_value("drive_lag");
        reference_delay = parameter_value("reference_delay");
        cint = parameter_value("cint");
        r2 = parameter_value("r2");
        c2 = parameter_value("c2");
        rz = parameter_value("rz");
        input_resistance = parameter_value("input_resistance");
        ota1_offset = parameter_value("ota1_offset");
        comparator_offset = parameter_value("comparator_offset");
        impedance_count = parameter_count("input_impedance_harmonics");
        if (impedance_count > TERMS)
            $fatal(1, "modulator_model: %0d input impedances given, the model stops at harmonic %0d", impedance_count, HARMONICS);
        for (int m = 0; m < impedance_count; m++) begin
            impedance_re[m] = parameter_value($sformatf("input_impedance_real_%0d", m));
            impedance_im[m] = parameter_value($sformatf("input_impedance_imag_%0d", m));
        end
        if (vdd <= 0.0 || cint <= 0.0 || r2 <= 0.0 || c2 <= 0.0 || rz < 0.0 || input_resistance <= 0.0)
            $fatal(1, "modulator_model: vdd, cint, r2, c2 and input_resistance must be positive and rz not negative");
        if (drive_delay < 0.0 || reference_delay < 0.0 || drive_delay + drive_lag < 0.0)
            $fatal(1, "modulator_model: delays must not be negative");

        bridge_half(HALF_P, "p");
        bridge_half(HALF_N, "n");
        offset_source();
        check_parameters_used();

        void'($value$plusargs("integrator_start=%g", integrator_start));
        void'($value$plusargs("integrator2_start=%g", integrator2_start));
    end

    // drive and chopper gates
    // drive_lag holds what the front end does on the rail beyond the static resistances and
    // delays. It is a delay rather than a drive resistance because it leaves the bridge's
    // equations as they are and may take either sign, where a resistance may not fall below zero.
    always @(DRV)
        drive_p <= #((drive_delay + drive_lag) * 1e9) DRV;
    always @(DRV_B)
        drive_n <= #((drive_delay + drive_lag) * 1e9) DRV_B;
    always @(REF)
        straight <= #(reference_delay * 1e9) REF;

    // the bridge's periodic steady state holds only at the drive frequency of its phasors
    always @(drive_p) begin
        advance();
        if (drive_p === 1'b1) begin
            if (!reset_held && drive_seen && last_ps - drive_origin_p != PERIOD_PS)
                $fatal(1, "modulator_model: drive period of %0d ps, the bridge phasors are for %0d ps",
                       last_ps - drive_origin_p, PERIOD_PS);
            drive_origin_p = last_ps;
            drive_seen = 1'b1;
        end
    end

    always @(drive_n) begin
        advance();
        if (drive_n === 1'b1)
            drive_origin_n = last_ps;
    end

    always @(straight) begin
        advance();
        chopper_straight = (straight === 1'b1);
        if (straight === 1'b1) begin
            chopper_origin = last_ps;
            if (offset_deferred)
                settle_offset();
        end
    end

    // both integrators held at zero in reset, and set to their start state at its release
    always @(INT_RST) begin
        advance();
        reset_held = (INT_RST !== 1'b0);
        if (!reset_held) begin
            integrator_output = integrator_start;
            integrator2_state = integrator2_start;
            integrator2_output = -(rz / r2) * integrator_output + integrator2_state;
        end
    end

    // every other edge into the core closes a step of the second integrator's trapezoid
    always @(DRV or DRV_B or REF or REF_B or CMP_CLK or CMFB_P1 or CMFB_P2)
        advance();

    // comparator
    always @(posedge CMP_CLK) begin
        advance();
        CMP = (integrator2_output + comparator_offset > 0.0);
        -> strobe;
    end

endmodule
