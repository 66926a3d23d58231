`timescale 1ns / 1ps

// fitted parameters of each corner in pll_core_corners.svh, as in pll_core #(`PLL_CORE_TT) core (...)
module pll_core #(
    parameter real F_REF             = 100.0e6,
    parameter real VDD               = 1.8,
    parameter real VMID              = 0.9,
    parameter real INDUCTANCE        = 2.0e-9,
    parameter real FIXED_CAPACITANCE = 1.0283e-12,
    parameter real BIT_CAPACITANCE_0 = 13.9e-15,
    parameter real BIT_CAPACITANCE_1 = 27.8e-15,
    parameter real BIT_CAPACITANCE_2 = 55.6e-15,
    parameter real BIT_CAPACITANCE_3 = 111.2e-15,
    parameter real BIT_CAPACITANCE_4 = 222.4e-15,
    parameter real VARACTOR_SPAN     = 61.84e-15,
    parameter real VARACTOR_CENTER   = 0.9,
    parameter real VARACTOR_WIDTH    = 1.0,
    parameter real FREQUENCY_SCALE   = 1.0,
    parameter int  AMP_OK_CODE       = 6,
    parameter real AMP_SETTLE        = 200.0e-9,
    parameter int  WIDE_CYCLES       = 10,
    parameter int  SETTLE_CYCLES     = 60,
    parameter real LOCK_PHASE_ERROR  = 0.0,
    parameter real SLEW_RATE         = 6.5e6,
    parameter real FRAC_UP_CURRENT     = 58.8e-6,
    parameter real FRAC_DOWN_CURRENT   = 55.3e-6,
    parameter real FRAC_OFFSET_CURRENT = 8.68e-6,
    parameter real FRAC_R              = 39.3e3,
    parameter real FRAC_C1             = 40.1e-12,
    parameter real FRAC_C2             = 0.671e-12,
    parameter real FRAC_R3             = 24.8e3,
    parameter real FRAC_C3             = 1.23e-12,
    parameter real FRAC_WIDE_THRESHOLD = 4.0e-9
) (
    input  logic       ref_in,
    output logic       clk_out,
    output logic       fb_clk,
    output logic       cnt_clk,
    output logic       amp_ok,
    output logic       wide_pulse,
    input  logic [4:0] band,
    input  logic [3:0] amp,
    input  logic       preset,
    input  logic       bypass,
    input  logic       pd,
    input  logic       frac,
    input  logic [4:0] ratio
);
    localparam real PI        = 3.14159265358979;
    localparam int  DIVISION  = 32;
    // oscillator edges between filter updates in fractional mode, as well as at each detector edge
    localparam int  FILTER_EDGES = 8;

    typedef enum int {OFF, PRESET, SLEW, ACQUIRE, LOCKED, LOOP} core_state;

    core_state  state = OFF;
    real        vctrl = VMID;
    real        vctrl_time = 0.0;
    real        rail = 0.0;
    real        period = 1.0e9 / F_REF;
    real        interval = 0.0;
    real        last_interval = 0.0;
    real        reference_edge = 0.0;
    bit         reference_seen = 1'b0;
    real        fb_reference = 0.0;
    real        acquire_start = 0.0;
    real        acquire_error = 0.0;
    int         acquire_cycles = 0;
    real        next_edge = 0.0;
    logic [4:0] position = 5'd1;
    int         divide = 16;
    int         count = 17;
    int         amp_generation = 0;
    bit         started = 1'b0;

    // fractional loop: C1 and C3 voltages, detector flops and the widest pulse of this cycle
    real        c1_voltage = VMID;
    real        tuning = VMID;
    real        filter_time = 0.0;
    real        loop_step = 0.3125;
    bit         up = 1'b0;
    bit         dn = 1'b0;
    real        up_since = 0.0;
    real        dn_since = 0.0;
    real        widest = 0.0;

    // outputs
    assign clk_out = bypass ? !ref_in : !pd && !position[0];
    assign cnt_clk = !pd && (count < divide ? count : count - divide) >= divide / 2;
    assign fb_clk  = !pd && count < divide;

    initial begin
        amp_ok     = 1'b0;
        wide_pulse = 1'b0;
    end

    // tuning law, in GHz
    function automatic real bank_capacitance(input logic [4:0] code);
        real total;
        total = FIXED_CAPACITANCE;
        if (!code[0]) total += BIT_CAPACITANCE_0;
        if (!code[1]) total += BIT_CAPACITANCE_1;
        if (!code[2]) total += BIT_CAPACITANCE_2;
        if (!code[3]) total += BIT_CAPACITANCE_3;
        if (!code[4]) total += BIT_CAPACITANCE_4;
        return total;
    endfunction

    function automatic real frequency_at(input logic [4:0] code, input real voltage);
        real clipped;
        real total;
        clipped = voltage < 0.0 ? 0.0 : voltage > VDD ? VDD : voltage;
        total = bank_capacitance(code) - VARACTOR_SPAN * $tanh((clipped - VARACTOR_CENTER) / VARACTOR_WIDTH);
        return FREQUENCY_SCALE / (2.0 * PI * $sqrt(INDUCTANCE * total)) * 1.0e-9;
    endfunction

    function automatic real target_frequency();
        return DIVISION / period;
    endfunction

    function automatic bit reachable(input logic [4:0] code);
        return frequency_at(code, 0.0) <= target_frequency() && target_frequency() <= frequency_at(code, VDD);
    endfunction

    function automatic real lock_voltage(input logic [4:0] code);
        real low;
        real high;
        real middle;
        low = 0.0;
        high = VDD;
        repeat (40) begin
            middle = 0.5 * (low + high);
            if (frequency_at(code, middle) < target_frequency())
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    function automatic bit reference_present();
        return reference_seen && $realtime - reference_edge < 2.0 * period;
    endfunction

    // control voltage while it slews to a rail
    function automatic real slewed_vctrl();
        real step;
        step = SLEW_RATE * ($realtime - vctrl_time) * 1.0e-9;
        if (rail > vctrl)
            return vctrl + step > rail ? rail : vctrl + step;
        return vctrl - step < rail ? rail : vctrl - step;
    endfunction

    // oscillator edges from the edge at divider count from to the feedback's rising edge
    function automatic int edges_to_feedback(input int from);
        return from == 0 ? 0 : 2 * divide - from;
    endfunction

    function automatic real phase_error_at(input real time_ns);
        real share;
        if (state == LOCKED || SETTLE_CYCLES == 0)
            return LOCK_PHASE_ERROR * 1.0e9;
        share = (time_ns - acquire_start) / (SETTLE_CYCLES * period);
        share = share < 0.0 ? 0.0 : share > 1.0 ? 1.0 : share;
        return acquire_error + share * (LOCK_PHASE_ERROR * 1.0e9 - acquire_error);
    endfunction

    // time to the next oscillator edge, from the edge just made
    function automatic real edge_step();
        real step;
        real nominal;
        int  left;
        case (state)
            ACQUIRE, LOCKED: begin
                left = edges_to_feedback(count);
                if (left == 0) left = 2 * divide;
                step = (fb_reference + phase_error_at(fb_reference) - next_edge) / left;
                // a reference edge far off its time can put the target behind the last edge, which
                // would stall time, so the edge rate is held within a factor of two of the target
                nominal = 1.0 / target_frequency();
                return step < 0.5 * nominal ? 0.5 * nominal : step > 2.0 * nominal ? 2.0 * nominal : step;
            end
            SLEW: return 1.0 / frequency_at(band, slewed_vctrl());
            LOOP: return loop_step;
            default: return 1.0 / frequency_at(band, vctrl);
        endcase
    endfunction

    // state changes
    task automatic start_slew();
        if (state == SLEW)
            vctrl = slewed_vctrl();
        vctrl_time = $realtime;
        if (!reference_present())
            rail = 0.0;
        else
            rail = frequency_at(band, VDD) < target_frequency() ? VDD : 0.0;
        state = SLEW;
        wide_pulse = 1'b1;
    endtask

    // the feedback edge due next is paired with the nearest detector edge, and its offset from it
    // is ramped to the lock offset over the settling time, so no clock edge jumps
    task automatic start_acquisition();
        real rate;
        real free_edge;
        int  cycles;
        rate = state == SLEW ? frequency_at(band, slewed_vctrl()) : frequency_at(band, vctrl);
        free_edge = next_edge + edges_to_feedback(count + 1 == 2 * divide ? 0 : count + 1) / rate;
        cycles = $rtoi((free_edge - reference_edge) / period + 0.5 + DIVISION) - DIVISION;
        fb_reference = reference_edge + cycles * period;
        acquire_error = free_edge - fb_reference;
        acquire_start = $realtime;
        acquire_cycles = 0;
        vctrl = lock_voltage(band);
        state = ACQUIRE;
        wide_pulse = WIDE_CYCLES > 0;
    endtask

    // fractional mode simulates its loop: detector, pump with its offset sink, and the third-order filter
    task automatic start_loop();
        if (state == SLEW)
            vctrl = slewed_vctrl();
        c1_voltage = vctrl;
        tuning = vctrl;
        filter_time = $realtime;
        loop_step = 1.0 / frequency_at(band, tuning);
        up = 1'b0;
        dn = 1'b0;
        widest = 0.0;
        state = LOOP;
    endtask

    function automatic real pump_current();
        return (up ? FRAC_UP_CURRENT : 0.0) - (dn ? FRAC_DOWN_CURRENT : 0.0) - FRAC_OFFSET_CURRENT;
    endfunction

    // filter modes, exact for a constant current: the charge mode at rate 0 and two decays. Mode k has the
    // node vector (mode_c1, 1, mode_c3) over C1, vctrl and C3, and the left vector (weight_c1, 1, weight_c3).
    real mode_rate [3];
    real mode_c1 [3];
    real mode_c3 [3];
    real weight_c1 [3];
    real weight_c3 [3];
    real mode_norm [3];

    initial begin
        real a, b, c, d, sum, product, root;
        a = 1.0 / (FRAC_R * FRAC_C1);
        b = 1.0 / (FRAC_R * FRAC_C2);
        c = 1.0 / (FRAC_R3 * FRAC_C2);
        d = 1.0 / (FRAC_R3 * FRAC_C3);
        sum = a + b + c + d;
        product = a * c + a * d + b * d;
        root = $sqrt(sum * sum - 4.0 * product);
        mode_rate[0] = 0.0;
        mode_rate[1] = -0.5 * (sum - root);
        mode_rate[2] = -0.5 * (sum + root);
        for (int k = 0; k < 3; k++) begin
            mode_c1[k] = a / (a + mode_rate[k]);
            mode_c3[k] = d / (d + mode_rate[k]);
            weight_c1[k] = b / (a + mode_rate[k]);
            weight_c3[k] = c / (d + mode_rate[k]);
            mode_norm[k] = weight_c1[k] * mode_c1[k] + 1.0 + weight_c3[k] * mode_c3[k];
        end
    end

    // the filter taken to now with the pump as it stood, vctrl clipped at the rails, and the edge step
    // that follows from the oscillator's input
    task automatic advance_filter();
        real seconds;
        real drive;
        real mode;
        real grown;
        real v1, v2, v3;
        seconds = ($realtime - filter_time) * 1.0e-9;
        drive = pump_current() / FRAC_C2;
        v1 = 0.0;
        v2 = 0.0;
        v3 = 0.0;
        for (int k = 0; k < 3; k++) begin
            mode = (weight_c1[k] * c1_voltage + vctrl + weight_c3[k] * tuning) / mode_norm[k];
            if (k == 0) begin
                mode += drive / mode_norm[k] * seconds;
            end else begin
                grown = $exp(mode_rate[k] * seconds);
                mode = mode * grown + drive / mode_norm[k] * (grown - 1.0) / mode_rate[k];
            end
            v1 += mode * mode_c1[k];
            v2 += mode;
            v3 += mode * mode_c3[k];
        end
        c1_voltage = v1;
        vctrl = v2 < 0.0 ? 0.0 : v2 > VDD ? VDD : v2;
        tuning = v3;
        filter_time = $realtime;
        loop_step = 1.0 / frequency_at(band, tuning);
    endtask

    // tri-state detector: the second edge of a pair resets both flops
    task automatic loop_reference();
        real open;
        advance_filter();
        open = dn ? $realtime - dn_since : up ? $realtime - up_since : 0.0;
        wide_pulse = (open > widest ? open : widest) > FRAC_WIDE_THRESHOLD * 1.0e9;
        widest = 0.0;
        if (dn) begin
            widest = $realtime - dn_since;
            dn = 1'b0;
        end else if (!up) begin
            up = 1'b1;
            up_since = $realtime;
        end
    endtask

    task automatic loop_feedback();
        advance_filter();
        if (up) begin
            widest = $realtime - up_since > widest ? $realtime - up_since : widest;
            up = 1'b0;
        end else if (!dn) begin
            dn = 1'b1;
            dn_since = $realtime;
        end
    endtask

    task automatic start_tracking();
        if (frac === 1'b1)
            start_loop();
        else if (reference_present() && reachable(band))
            start_acquisition();
        else
            start_slew();
    endtask

    always @(pd) begin
        if (pd !== 1'b0) begin
            state = OFF;
            wide_pulse = 1'b0;
        end else begin
            vctrl = VMID;
            vctrl_time = $realtime;
            position = 5'd1;
            divide = 16;
            count = 17;
            next_edge = $realtime + 1.0 / frequency_at(band, VMID);
            state = PRESET;
            wide_pulse = 1'b1;
            if (!preset)
                start_tracking();
            started = 1'b1;
        end
    end

    always @(preset) begin
        if (!pd) begin
            if (preset) begin
                state = PRESET;
                vctrl = VMID;
                wide_pulse = 1'b1;
            end else begin
                start_tracking();
            end
        end
    end

    always @(band) begin
        if (state == SLEW || state == ACQUIRE || state == LOCKED)
            start_tracking();
        else if (state == LOOP)
            advance_filter();
    end

    always @(frac) begin
        if (state == SLEW || state == ACQUIRE || state == LOCKED || state == LOOP)
            start_tracking();
    end

    // detector, on the fall of ref_in because the core inverts the reference ahead of it
    always @(negedge ref_in) begin
        // two intervals within 5 % of each other set the period, so a missing edge is not taken for one
        if (reference_seen) begin
            interval = $realtime - reference_edge;
            if (interval > 0.95 * last_interval && interval < 1.05 * last_interval)
                period = interval;
            last_interval = interval;
        end
        reference_edge = $realtime;
        reference_seen = 1'b1;

        case (state)
            SLEW: begin
                if (reachable(band))
                    start_acquisition();
            end
            ACQUIRE, LOCKED: begin
                fb_reference = reference_edge + period * ($rtoi((fb_reference - reference_edge) / period + 0.5
                                                                 + DIVISION) - DIVISION);
                if (!reachable(band)) begin
                    start_slew();
                end else if (state == ACQUIRE) begin
                    acquire_cycles++;
                    if (acquire_cycles >= WIDE_CYCLES)
                        wide_pulse = 1'b0;
                    if ($realtime >= acquire_start + SETTLE_CYCLES * period)
                        state = LOCKED;
                end
            end
            LOOP: loop_reference();
            default: ;
        endcase
    end

    // oscillator
    always begin
        wait (started);
        started = 1'b0;
        while (!pd) begin
            #(next_edge - $realtime);
            if (!pd) begin
                position = position + 5'd1;

                // the divider reloads ratio at the feedback's rising edge, ahead of the logic's update on
                // that edge, so a value registered on one edge sets the period that starts at the next
                count = count + 1 == 2 * divide ? 0 : count + 1;
                if (count == 0 && !$isunknown(ratio))
                    divide = ratio;
                if (state == LOOP && count == 0)
                    loop_feedback();
                else if (state == LOOP && count % FILTER_EDGES == 0)
                    advance_filter();
                if (count == 0 && (state == ACQUIRE || state == LOCKED))
                    fb_reference += period;
                if ((state == ACQUIRE || state == LOCKED) && !reference_present())
                    start_slew();
                next_edge += edge_step();
            end
        end
    end

    // amplitude
    always @(amp or pd) begin
        amp_generation++;
        if (pd)
            amp_ok = 1'b0;
        else
            fork
                settle_amplitude(amp_generation);
            join_none
    end

    task automatic settle_amplitude(input int generation);
        #(AMP_SETTLE * 1.0e9);
        if (generation == amp_generation)
            amp_ok = amp >= AMP_OK_CODE;
    endtask
endmodule
