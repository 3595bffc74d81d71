// SPAD channel model

`timescale 1ns / 1ps

module spad_channel (
    input  logic gate,   // time gate, high arms the SPAD
    input  logic ready,  // sequencer READY; low keeps the SPAD unbiased and counts nothing
    output logic pulse,  // high from detection to the end of the hold-off, one pulse a count
    output logic armed   // SPAD above half its excess bias
);

    localparam real NEVER = 1.0e30;
    localparam real RESOLUTION_NS = 0.001;
    localparam int  MAX_RELEASES = 16;

    typedef enum int {PHOTON, DARK, AFTERPULSE} source_t;

    // Timing terms, ns
    real t_det_ns;
    real t_cmp_ns;
    real t_logic_ns;
    real t_shift_ns;
    real t_rch_ns;
    real t_rearm_ns;
    real t_tail_ns;
    real t_release_ns;
    real t_out_ns;
    real t_gate_ns;

    // Hold-off ramp
    real ir_ua;
    real ith_ua;
    real rth_kohm;
    real ch_pf;
    real vth_v;
    real slope_v_per_ns;
    real ramp_v = 0.0;
    real t_h_ns;

    // Arrivals
    real rate_hz;
    real dcr_hz;
    real p_ap;
    real ap_min_ns;
    real ap_max_ns;
    logic [63:0] seed;
    logic [63:0] state;
    string arrivals_path;
    int    arrivals_file = 0;
    int    arrivals_line = 0;
    real   last_listed = -NEVER;

    // Figures of the channel
    real holdoff_ns;
    real dead_time_ns;
    real rearm_time_ns;
    real recharge_time_ns;

    // Counters
    longint photon_arrivals = 0;
    longint dark_arrivals = 0;
    longint releases = 0;
    longint firings = 0;
    longint photon_firings = 0;
    longint dark_firings = 0;
    longint afterpulse_firings = 0;
    longint pulses = 0;

    // Channel state
    logic configured = 1'b0;
    logic biased = 1'b0;
    logic settled = 1'b0;
    logic holding = 1'b0;
    real  biased_since = 0.0;
    real  fired_at = -NEVER;
    real  det_at = -NEVER;
    real  back_at = -NEVER;
    real  rearm_at = -NEVER;
    real  recharge_end_at = -NEVER;
    logic held = 1'b0;
    real  release_at [MAX_RELEASES];
    int   pending = 0;
    longint served = 0;

    initial pulse = 1'b0;

    assign armed = settled && !holding;

    // Parse plusargs
    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_number(input string text);
        int position = 0;
        int mantissa_digits = 0;
        int exponent_digits = 0;

        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            mantissa_digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                mantissa_digits++;
            end
        end
        if (mantissa_digits == 0)
            return 1'b0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                exponent_digits++;
            end
            if (exponent_digits == 0)
                return 1'b0;
        end
        return position == text.len();
    endfunction

    function automatic real read_real(input string name, input real fallback);
        string text;

        if (!$value$plusargs({name, "=%s"}, text))
            return fallback;
        if (!is_number(text))
            $fatal(1, "spad_channel: +%s=%s is not a number", name, text);
        return text.atoreal();
    endfunction

    function automatic logic [63:0] read_seed(input logic [63:0] fallback);
        string text;
        logic [63:0] value = 0;
        logic [63:0] digit;

        if (!$value$plusargs("seed=%s", text))
            return fallback;
        if (text.len() == 0)
            $fatal(1, "spad_channel: +seed is empty");
        for (int i = 0; i < text.len(); i++) begin
            if (!is_digit(text[i]))
                $fatal(1, "spad_channel: +seed=%s is not an unsigned integer", text);
            digit = 64'(text[i]) - 64'("0");
            if (value > (64'hFFFF_FFFF_FFFF_FFFF - digit) / 10)
                $fatal(1, "spad_channel: +seed=%s does not fit in 64 bits", text);
            value = value * 10 + digit;
        end
        return value;
    endfunction

    function automatic void require(input bit condition, input string message);
        if (!condition)
            $fatal(1, "spad_channel: %s", message);
    endfunction

    // Draw random numbers
    function automatic logic [63:0] splitmix64(input logic [63:0] x);
        logic [63:0] z;

        z = x + 64'h9E37_79B9_7F4A_7C15;
        z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
        z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
        return z ^ (z >> 31);
    endfunction

    // Return a uniform draw in (0, 1]
    function automatic real uniform();
        real mantissa;

        state = state ^ (state >> 12);
        state = state ^ (state << 25);
        state = state ^ (state >> 27);
        mantissa = (state * 64'h2545_F491_4F6C_DD1D) >> 11;
        return (mantissa + 1.0) / 9007199254740992.0;
    endfunction

    function automatic real interval_ns(input real rate);
        return -$ln(uniform()) / rate * 1.0e9;
    endfunction

    // Read the next listed arrival
    // The list holds one time in ns a line, rising, and lines that start with # are skipped.
    function automatic real next_listed();
        string line;
        real   value;

        forever begin
            line = "";
            if ($fgets(line, arrivals_file) == 0) begin
                $fclose(arrivals_file);
                arrivals_file = 0;
                return NEVER;
            end
            arrivals_line++;
            while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
                line = line.substr(0, line.len() - 2);
            if (line.len() > 0 && line[0] == "#")
                continue;
            if (!is_number(line))
                $fatal(1, "spad_channel: arrival list line %0d is not a time: %s", arrivals_line, line);
            value = line.atoreal();
            if (value <= last_listed || value < 0.0)
                $fatal(1, "spad_channel: arrival list line %0d is negative or not after the one before: %s", arrivals_line, line);
            last_listed = value;
            return value;
        end
    endfunction

    function automatic real next_photon_after(input real previous);
        if (arrivals_path != "")
            return next_listed();
        if (rate_hz > 0.0)
            return previous + interval_ns(rate_hz);
        return NEVER;
    endfunction

    task automatic wait_until(input real time_ns);
        if (time_ns - $realtime >= RESOLUTION_NS / 2)
            #(time_ns - $realtime);
    endtask

    // Fire the SPAD and trap a carrier
    function automatic void fire(input source_t source);
        real trap;
        real delay;

        // Time the event from DET
        // A firing while the recharge gate is still on is held by the recharge switch, and DET comes
        // t_release after the gate turns off, but never sooner than t_det after the firing.
        fired_at = $realtime;
        held = fired_at < recharge_end_at;
        det_at = fired_at + t_det_ns;
        if (held && recharge_end_at + t_release_ns > det_at)
            det_at = recharge_end_at + t_release_ns;
        back_at = det_at - t_det_ns + dead_time_ns;
        rearm_at = det_at - t_det_ns + rearm_time_ns;
        recharge_end_at = det_at - t_det_ns + recharge_time_ns;
        firings++;
        case (source)
            PHOTON:     photon_firings++;
            DARK:       dark_firings++;
            AFTERPULSE: afterpulse_firings++;
            default:    ;
        endcase

        trap = uniform();
        delay = ap_min_ns + (ap_max_ns - ap_min_ns) * uniform();
        if (trap <= p_ap) begin
            require(pending < MAX_RELEASES, "too many trapped carriers pending");
            release_at[pending] = fired_at + delay;
            pending++;
        end
    endfunction

    function automatic bit ready_to_fire();
        return settled && $realtime >= rearm_at - RESOLUTION_NS / 2;
    endfunction

    // Read the corner and derive the hold-off
    initial begin
        t_det_ns   = read_real("t_det_ns", 0.5);
        ir_ua      = read_real("ir_ua", 2.0);
        ith_ua     = read_real("ith_ua", 2.0);
        rth_kohm   = read_real("rth_kohm", 225.0);
        ch_pf      = read_real("ch_pf", 0.0942);
        t_cmp_ns   = read_real("t_cmp_ns", 2.06);
        t_logic_ns = read_real("t_logic_ns", 0.27);
        t_shift_ns = read_real("t_shift_ns", 0.41);
        t_rch_ns   = read_real("t_rch_ns", 0.12);
        t_rearm_ns = read_real("t_rearm_ns", 0.22);
        t_tail_ns  = read_real("t_tail_ns", 4.26);
        t_release_ns = read_real("t_release_ns", 0.61);
        t_out_ns   = read_real("t_out_ns", 0.25);
        t_gate_ns  = read_real("t_gate_ns", 0.6);
        rate_hz    = read_real("rate_hz", 0.0);
        dcr_hz     = read_real("dcr_hz", 100.0);
        p_ap       = read_real("p_ap", 0.01);
        ap_min_ns  = read_real("ap_min_ns", 30.0);
        ap_max_ns  = read_real("ap_max_ns", 80.0);
        seed       = read_seed(64'd1);
        if (!$value$plusargs("arrivals=%s", arrivals_path))
            arrivals_path = "";

        require(ir_ua > 0.0 && ith_ua > 0.0 && rth_kohm > 0.0 && ch_pf > 0.0,
                "ramp currents, resistor and capacitor must be positive");
        require(t_det_ns >= 0.0 && t_cmp_ns >= 0.0 && t_logic_ns >= 0.0 && t_shift_ns >= 0.0
                && t_rch_ns >= 0.0 && t_rearm_ns >= 0.0 && t_tail_ns >= 0.0 && t_release_ns >= 0.0
                && t_out_ns >= 0.0 && t_gate_ns >= 0.0,
                "timing terms must not be negative");
        require(t_out_ns < t_shift_ns + t_rearm_ns, "PULSE must fall before the SPAD re-arms");
        require(rate_hz >= 0.0 && dcr_hz >= 0.0, "rates must not be negative");
        require(p_ap >= 0.0 && p_ap < 1.0, "p_ap must lie in [0, 1)");
        require(ap_min_ns >= 0.0 && ap_max_ns >= ap_min_ns, "afterpulse window is empty or negative");
        if (arrivals_path != "") begin
            require(rate_hz == 0.0, "+arrivals and +rate_hz exclude each other");
            arrivals_file = $fopen(arrivals_path, "r");
            require(arrivals_file != 0, {"cannot read the arrival list ", arrivals_path});
        end

        vth_v = ith_ua * rth_kohm * 1.0e-3;
        slope_v_per_ns = ir_ua / ch_pf * 1.0e-3;
        t_h_ns = vth_v / slope_v_per_ns;

        holdoff_ns = t_det_ns + t_h_ns + t_cmp_ns + t_logic_ns;
        dead_time_ns = holdoff_ns + t_shift_ns + t_rch_ns;
        rearm_time_ns = holdoff_ns + t_shift_ns + t_rearm_ns;
        recharge_time_ns = dead_time_ns + t_tail_ns;

        state = splitmix64(seed);
        if (state == 0)
            state = 64'h9E37_79B9_7F4A_7C15;
        configured = 1'b1;
    end

    // Track the bias
    always begin
        wait (gate === 1'b1 && ready === 1'b1);
        biased_since = $realtime;
        biased = 1'b1;
        wait (gate !== 1'b1 || ready !== 1'b1);
        biased = 1'b0;
        settled = 1'b0;
    end

    // Settle after the gate opens
    // The gate may close and reopen inside t_gate, so the wait restarts from the latest opening.
    always begin
        wait (configured && biased && !settled);
        wait_until(biased_since + t_gate_ns);
        if (biased && $realtime >= biased_since + t_gate_ns - RESOLUTION_NS / 2)
            settled = 1'b1;
    end

    // Run the hold-off
    // A photon can fire the SPAD in the very step that re-arms it, so the hold-off counts firings
    // rather than watching a flag that it clears itself. Every step is timed from DET, which a held
    // firing delays, and PULSE follows DET and the recharge request by t_out.
    always begin : holdoff
        real start;

        wait (firings != served);
        served = firings;
        start = det_at - t_det_ns;
        holding = 1'b1;

        wait_until(start + t_det_ns);
        ramp_v = 0.0;

        wait_until(start + t_det_ns + t_out_ns);
        pulse = 1'b1;
        pulses++;

        wait_until(start + t_det_ns + t_h_ns);
        ramp_v = vth_v;

        wait_until(start + holdoff_ns);
        ramp_v = 0.0;

        wait_until(start + holdoff_ns + t_out_ns);
        pulse = 1'b0;

        wait_until(start + rearm_time_ns);
        if (firings == served)
            holding = 1'b0;
    end

    // Deliver arrivals
    // Every draw comes from this one process in a fixed order, so Icarus and Verilator see the same
    // sequence, and the SPAD's state is judged by time here rather than by the other processes.
    initial begin
        real next_photon;
        real next_dark;
        real next_time;
        int  earliest;

        wait (configured);
        next_photon = next_photon_after(0.0);
        next_dark = dcr_hz > 0.0 ? interval_ns(dcr_hz) : NEVER;

        forever begin
            // Pick the next arrival
            next_time = next_photon < next_dark ? next_photon : next_dark;
            earliest = -1;
            for (int i = 0; i < pending; i++) begin
                if (release_at[i] < next_time) begin
                    next_time = release_at[i];
                    earliest = i;
                end
            end
            if (next_time >= NEVER)
                break;
            wait_until(next_time);

            // Fire if armed
            if (earliest >= 0) begin
                release_at[earliest] = release_at[pending - 1];
                pending--;
                releases++;
                if (ready_to_fire())
                    fire(AFTERPULSE);
            end else if (next_time == next_photon) begin
                photon_arrivals++;
                if (ready_to_fire())
                    fire(PHOTON);
                next_photon = next_photon_after(next_photon);
            end else begin
                dark_arrivals++;
                if (ready_to_fire())
                    fire(DARK);
                next_dark += interval_ns(dcr_hz);
            end
        end
    end

endmodule
