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

endpackage
