package notoru_measure_pkg;

    // DCO phase, in cycles, at a reference edge between two CKV rises
    function automatic real phase_at(input longint rises_before, input real previous_rise, input real next_rise,
                                     input real when);
        if (next_rise <= previous_rise || when < previous_rise || when > next_rise) return -1.0;
        return real'(rises_before) + (when - previous_rise) / (next_rise - previous_rise);
    endfunction

    // Relative frequency error over the last window, from DCO phases at reference edges
    function automatic real frequency_error(input real phase_now, input real phase_then, input int window,
                                            input real fcw);
        if (window <= 0 || fcw <= 0.0) return 1.0;
        return (phase_now - phase_then) / (real'(window) * fcw) - 1.0;
    endfunction

    // Index after which every error stays within limit, -1 if the last one does not
    function automatic int settle_index(input real errors[], input int count, input real limit);
        int index;
        if (count <= 0 || count > errors.size()) return -1;
        index = count;
        for (int k = count - 1; k >= 0; k--) begin
            if (errors[k] > limit || errors[k] < -limit) break;
            index = k;
        end
        return (index == count) ? -1 : index;
    endfunction

    // Largest distance from the mean over values[first +: count]
    function automatic real peak_deviation(input real values[], input int first, input int count);
        real mean = 0.0;
        real peak = 0.0;
        if (count <= 0 || first < 0 || first + count > values.size()) return -1.0;
        for (int k = first; k < first + count; k++) mean += values[k];
        mean /= real'(count);
        for (int k = first; k < first + count; k++) begin
            if (values[k] - mean > peak) peak = values[k] - mean;
            if (mean - values[k] > peak) peak = mean - values[k];
        end
        return peak;
    endfunction

    // Peak amplitude of the line at bin cycles over values[first +: count], mean removed,
    // -1 for a bin outside 1 to count / 2 - 1 or a range outside the values
    function automatic real line_amplitude(input real values[], input int first, input int count, input int bin);
        real mean = 0.0;
        real in_phase = 0.0;
        real quadrature = 0.0;
        real angle;
        if (count <= 0 || first < 0 || first + count > values.size() || bin <= 0 || 2 * bin >= count) return -1.0;
        for (int k = first; k < first + count; k++) mean += values[k];
        mean /= real'(count);
        for (int k = 0; k < count; k++) begin
            angle = 2.0 * 3.141592653589793 * real'((longint'(bin) * k) % count) / real'(count);
            in_phase   += (values[first + k] - mean) * $cos(angle);
            quadrature += (values[first + k] - mean) * $sin(angle);
        end
        return 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / real'(count);
    endfunction

    // Largest line over bins 1 to count / 2 - 1 and its bin, both -1 for a range outside the values
    task automatic largest_line(input real values[], input int first, input int count, output real largest,
                                output int bin);
        real cosines [];
        real sines [];
        real centred [];
        real mean = 0.0;
        real in_phase;
        real quadrature;
        real amplitude;
        int  index;
        largest = -1.0;
        bin     = -1;
        if (count < 4 || first < 0 || first + count > values.size()) return;
        cosines = new[count];
        sines   = new[count];
        centred = new[count];
        for (int k = 0; k < count; k++) begin
            cosines[k] = $cos(2.0 * 3.141592653589793 * real'(k) / real'(count));
            sines[k]   = $sin(2.0 * 3.141592653589793 * real'(k) / real'(count));
            mean += values[first + k];
        end
        mean /= real'(count);
        for (int k = 0; k < count; k++) centred[k] = values[first + k] - mean;
        for (int m = 1; 2 * m < count; m++) begin
            in_phase   = 0.0;
            quadrature = 0.0;
            index      = 0;
            for (int k = 0; k < count; k++) begin
                in_phase   += centred[k] * cosines[index];
                quadrature += centred[k] * sines[index];
                index = index + m;
                if (index >= count) index = index - count;
            end
            amplitude = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / real'(count);
            if (amplitude > largest) begin
                largest = amplitude;
                bin     = m;
            end
        end
    endtask

    // Sideband of a phase line of peak amplitude UI against the carrier, 20 log10(pi A) dBc;
    // 999 for a negative (failed) amplitude
    function automatic real sideband_dbc(input real amplitude_ui);
        if (amplitude_ui < 0.0) return 999.0;
        if (amplitude_ui == 0.0) return -999.0;
        return 20.0 * $log10(3.141592653589793 * amplitude_ui);
    endfunction

endpackage
