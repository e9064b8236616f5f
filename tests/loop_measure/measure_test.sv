module measure_test;
    import notoru_measure_pkg::*;

    int failures = 0;

    task automatic check(input string name, input real seen, input real expected, input real tolerance);
        bit pass;
        pass = (seen - expected <= tolerance) && (expected - seen <= tolerance);
        $display("%s %s: %g (expected %g)", pass ? "PASS" : "FAIL", name, seen, expected);
        if (!pass) failures++;
    endtask

    real errors [8];
    real values [8];
    real wave [];
    real largest;
    int  bin;

    initial begin
        // phase between two rises
        check("phase a quarter into the cycle", phase_at(10, 100.0, 200.0, 125.0), 10.25, 1e-12);
        check("phase with the rises swapped", phase_at(10, 200.0, 100.0, 125.0), -1.0, 0.0);
        check("phase outside the rises", phase_at(10, 100.0, 200.0, 250.0), -1.0, 0.0);

        // frequency over a window
        check("frequency 50 ppm high", frequency_error(1000.05, 0.0, 50, 20.0), 50.0e-6, 1e-12);
        check("frequency 50 ppm low", frequency_error(999.95, 0.0, 50, 20.0), -50.0e-6, 1e-12);
        check("frequency with no window", frequency_error(1000.0, 0.0, 0, 20.0), 1.0, 0.0);

        // settling index
        errors = '{1.0, 1.0e-4, 2.0e-5, -3.0e-5, 1.0e-5, 0.0, 0.0, 0.0};
        check("settles at the third", real'(settle_index(errors, 8, 50.0e-6)), 2.0, 0.0);
        errors = '{1.0, -1.0e-4, 2.0e-5, 1.0e-4, -1.0e-5, 0.0, 0.0, 0.0};
        check("settles after a late excursion", real'(settle_index(errors, 8, 50.0e-6)), 4.0, 0.0);
        errors = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -6.0e-5};
        check("never settles", real'(settle_index(errors, 8, 50.0e-6)), -1.0, 0.0);
        check("settles from the start", real'(settle_index(errors, 7, 50.0e-6)), 0.0, 0.0);
        check("no samples", real'(settle_index(errors, 0, 50.0e-6)), -1.0, 0.0);
        check("more samples than stored", real'(settle_index(errors, 9, 50.0e-6)), -1.0, 0.0);

        // peak deviation from the mean, largest value in both orders
        values = '{1.0, 2.0, 3.0, 10.0, 0.0, 0.0, 0.0, 0.0};
        check("peak with the outlier last", peak_deviation(values, 0, 4), 6.0, 1e-12);
        values = '{10.0, 3.0, 2.0, 1.0, 0.0, 0.0, 0.0, 0.0};
        check("peak with the outlier first", peak_deviation(values, 0, 4), 6.0, 1e-12);
        values = '{0.0, 5.0, 7.0, 100.0, 0.0, 0.0, 0.0, 0.0};
        check("peak over a sub-range", peak_deviation(values, 1, 2), 1.0, 1e-12);
        values = '{0.0, -5.0, -9.0, 0.0, 0.0, 0.0, 0.0, 0.0};
        check("peak above the mean", peak_deviation(values, 0, 3), 14.0 / 3.0, 1e-12);
        check("peak of an empty range", peak_deviation(values, 0, 0), -1.0, 0.0);
        check("peak past the end", peak_deviation(values, 6, 4), -1.0, 0.0);

        // lines of a known sine and cosine over 64 samples, on an offset
        wave = new[70];
        for (int k = 0; k < 70; k++)
            wave[k] = 5.0 + 0.30 * $sin(2.0 * 3.141592653589793 * 3.0 * real'(k - 2) / 64.0) +
                      0.10 * $cos(2.0 * 3.141592653589793 * 11.0 * real'(k - 2) / 64.0);
        check("sine line", line_amplitude(wave, 2, 64, 3), 0.30, 1e-9);
        check("cosine line", line_amplitude(wave, 2, 64, 11), 0.10, 1e-9);
        check("empty bin", line_amplitude(wave, 2, 64, 5), 0.0, 1e-9);
        largest_line(wave, 2, 64, largest, bin);
        check("largest line, larger first", largest, 0.30, 1e-9);
        check("its bin", real'(bin), 3.0, 0.0);
        for (int k = 0; k < 70; k++)
            wave[k] = 0.10 * $sin(2.0 * 3.141592653589793 * 3.0 * real'(k - 2) / 64.0) +
                      0.30 * $cos(2.0 * 3.141592653589793 * 11.0 * real'(k - 2) / 64.0);
        largest_line(wave, 2, 64, largest, bin);
        check("largest line, larger second", largest, 0.30, 1e-9);
        check("its bin", real'(bin), 11.0, 0.0);
        check("line at Nyquist", line_amplitude(wave, 2, 64, 32), -1.0, 0.0);
        check("line at zero", line_amplitude(wave, 2, 64, 0), -1.0, 0.0);
        check("line past the end", line_amplitude(wave, 8, 64, 3), -1.0, 0.0);
        largest_line(wave, 8, 64, largest, bin);
        check("largest line past the end", largest, -1.0, 0.0);
        check("largest line, no bin", real'(bin), -1.0, 0.0);

        // sideband of a phase line: 0.01 UI is 2 pi 0.01 rad, a sideband at pi 0.01
        check("sideband of 0.01 UI", sideband_dbc(0.01), -30.0570, 1e-3);
        check("sideband of 0.1 UI", sideband_dbc(0.1), -10.0570, 1e-3);
        check("sideband of a failed line", sideband_dbc(-1.0), 999.0, 0.0);

        $display("measure.failures = %0d", failures);
        if (failures != 0) $fatal(1, "measurement tests failed");
        $finish;
    end

endmodule
