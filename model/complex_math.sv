`timescale 1ns / 1ps

package complex_math;

    // complex numbers as pairs of reals, since icarus has no unpacked structs

    task automatic multiply(input real ar, ai, br, bi, output real re, im);
        re = ar * br - ai * bi;
        im = ar * bi + ai * br;
    endtask

    task automatic divide(input real ar, ai, br, bi, output real re, im);
        real magnitude;
        magnitude = br * br + bi * bi;
        if (magnitude == 0.0)
            $fatal(1, "modulator_model: division by a zero phasor");
        re = (ar * br + ai * bi) / magnitude;
        im = (ai * br - ar * bi) / magnitude;
    endtask

    task automatic multiply_add(inout real sr, si, input real ar, ai, br, bi);
        real re, im;
        multiply(ar, ai, br, bi, re, im);
        sr = sr + re;
        si = si + im;
    endtask

    // two-port (a b; c d) followed by a series impedance z
    task automatic series(inout real ar, ai, br, bi, cr, ci, dr, di, input real zr, zi);
        multiply_add(br, bi, ar, ai, zr, zi);
        multiply_add(dr, di, cr, ci, zr, zi);
    endtask

    // two-port (a b; c d) followed by a shunt admittance y
    task automatic shunt(inout real ar, ai, br, bi, cr, ci, dr, di, input real yr, yi);
        multiply_add(ar, ai, br, bi, yr, yi);
        multiply_add(cr, ci, dr, di, yr, yi);
    endtask

endpackage
