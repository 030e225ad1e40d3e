// Real-number model of the analog path, with its parameters from block runs of the transistors.

`timescale 1ns / 1ps

module sampler_model #(
    parameter string PARAMS = "sampler_model.params",
    parameter int    SEED   = 1
) (
    input  real         rail,
    input  real         reflo,
    input  real         refhi,
    input  logic        clk,
    input  logic        pd,
    input  logic [63:0] tap,
    output logic        cmp
);

    // PARAMETERS
    real gain;              // a / rail at DC
    real pedestal_low;      // held - a at held 0.2 V, volts
    real pedestal_mid;      // at 0.3 V
    real pedestal_high;     // at 0.4 V
    real offset;            // trip point minus a minus pedestal(a), volts
    real noise;             // input-referred rms, volts (an estimate)
    real sample_delay;      // clk fall to sh fall, ns
    real lat_delay;         // clk fall to lat rise, ns
    real decision;          // lat rise to cmp, ns
    real wake;              // pd fall to the first valid decision, ns

    integer seed = SEED;

    task automatic read_params;
        string  name;
        real    value;
        integer fd;
        integer fields;
        integer found;
        found = 0;
        fd = $fopen(PARAMS, "r");
        if (fd == 0) $fatal(1, "sampler_model: no parameter file %s", PARAMS);
        while (!$feof(fd)) begin
            fields = $fscanf(fd, "%s %f\n", name, value);
            if (fields != 2) $fatal(1, "sampler_model: unreadable line in %s", PARAMS);
            // Icarus compares strings in if, not in case.
            if (name == "gain")                  begin gain          = value;        found |= 1 << 0; end
            else if (name == "pedestal_low_mv")  begin pedestal_low  = value * 1e-3; found |= 1 << 1; end
            else if (name == "pedestal_mid_mv")  begin pedestal_mid  = value * 1e-3; found |= 1 << 2; end
            else if (name == "pedestal_high_mv") begin pedestal_high = value * 1e-3; found |= 1 << 3; end
            else if (name == "offset_mv")        begin offset        = value * 1e-3; found |= 1 << 4; end
            else if (name == "noise_mv")         begin noise         = value * 1e-3; found |= 1 << 5; end
            else if (name == "sample_delay_ns")  begin sample_delay  = value;        found |= 1 << 6; end
            else if (name == "lat_delay_ns")     begin lat_delay     = value;        found |= 1 << 7; end
            else if (name == "decision_ns")      begin decision      = value;        found |= 1 << 8; end
            else if (name == "wake_ns")          begin wake          = value;        found |= 1 << 9; end
            else $fatal(1, "sampler_model: unknown parameter %s in %s", name, PARAMS);
        end
        $fclose(fd);
        if (found != 10'h3ff) $fatal(1, "sampler_model: %s lacks parameters (found mask %h)", PARAMS, found);
        if (!(gain > 0.0) || sample_delay < 0.0 || lat_delay < sample_delay || decision < 0.0 || wake < 0.0 || noise < 0.0)
            $fatal(1, "sampler_model: parameters out of range in %s", PARAMS);
    endtask

    // Every parameter must be in the file, so none falls back to a constant.
    initial read_params();

    // EQUATIONS
    // For a falling clk edge at t, with tap k selected:
    //   a    = gain * rail(t + sample_delay)
    //   held = a + pedestal(a)
    //   vth  = reflo + k (refhi - reflo) / 64
    //   cmp  = held + offset + noise - vth > 0, at t + lat_delay + decision
    // Not modelled: the attenuator's frequency response, the previous sample
    // left on the hold capacitor, kickback and supply noise.

    // Parabola through the pedestals at held 0.2, 0.3 and 0.4 V. The model
    // bench fits it to held 100 ps before lat rises minus gain times the rail,
    // at the trip points of taps 8, 32 and 56, so it also carries what the
    // latch's edges leave on held near a decision.
    function automatic real pedestal(input real v);
        real x;
        x = (v - 0.3) / 0.1;
        return pedestal_mid + x * (pedestal_high - pedestal_low) / 2.0
             + x * x * ((pedestal_high + pedestal_low) / 2.0 - pedestal_mid);
    endfunction

    // A standard normal draw from the model's own seed.
    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // The selected tap, or -1 unless exactly one line is high.
    function automatic integer selected(input logic [63:0] lines);
        integer k;
        integer high;
        selected = -1;
        high = 0;
        for (k = 0; k < 64; k++) begin
            if (lines[k] === 1'b1) begin
                selected = k;
                high++;
            end else if (lines[k] !== 1'b0) begin
                high = 2;
            end
        end
        if (high != 1) selected = -1;
    endfunction

    // WAKE-UP
    realtime released;
    logic    powered;

    initial begin
        powered  = 1'b0;
        released = 0;
    end

    always @(pd) begin
        if (pd === 1'b0) begin
            powered  = 1'b1;
            released = $realtime;
        end else begin
            powered = 1'b0;
        end
    end

    // SAMPLE AND DECISION
    real a;
    real held;
    real vth;
    integer k;

    initial cmp = 1'bx;

    always @(negedge clk) begin
        #(sample_delay);
        a    = gain * rail;
        held = a + pedestal(a);
        #(lat_delay - sample_delay);
        k = selected(tap);
        vth = reflo + k * (refhi - reflo) / 64.0;
        #(decision);
        if (!powered || $realtime < released + wake || k < 0)
            cmp = 1'bx;
        else
            cmp = held + offset + noise * gaussian() - vth > 0.0;
    end

endmodule
