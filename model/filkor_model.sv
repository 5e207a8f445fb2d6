`timescale 1ns/1ps

// Real-number model of Filkor: pump, divider, comparator and clock gate.
// Every enabled cycle hands OUT the charge of a six-stage chain whose stage step is
// VDD C/(C + Cp) less the charge lost each cycle and the pulse's own share, with a series loss
// on top. The comparator strobes after each rising CLK edge and the gate decides at each falling
// edge. Parameters come from the file named by +model_params, written from block runs.
module filkor_model (
    input  logic       CLK,
    input  logic       EN,
    input  logic [1:0] CODE,
    input  logic       CAL_LOAD,
    output logic       ABOVE,
    output logic       PUMP_ON
);

    real out_v;
    real load_a;
    bit  gate_open = 0;

    // parameters from the file
    real supply_v;
    real clock_frequency_hz;
    real stage_count;
    real stage_capacitance_f;
    real stage_parasitic_f;
    real output_capacitance_f;
    real divider_ratio;
    real divider_resistance_ohm;
    real reference_v;
    real comparator_offset_v;
    real strobe_delay_s;
    real calibration_sink_a;
    real effective_step_v [0:3];
    real effective_series_loss_ohm [0:3];
    real first_pulse_ratio [0:3];

    // derived
    real ideal_step_v;
    real lost_charge_c [0:3];
    real pulse_charge_c;
    real delivered_c = 0.0;
    int  pulse_count = 0;
    bit  pumped_last_cycle = 0;
    bit  ready = 0;

    localparam int NAMES = 25;
    string names [NAMES] = '{
        "supply_v", "clock_frequency_hz", "stage_count", "stage_capacitance_f", "stage_parasitic_f",
        "output_capacitance_f", "divider_ratio", "divider_resistance_ohm", "reference_v",
        "comparator_offset_v", "strobe_delay_s", "calibration_sink_a", "load_a",
        "effective_step_v_0", "effective_step_v_1", "effective_step_v_2", "effective_step_v_3",
        "effective_series_loss_ohm_0", "effective_series_loss_ohm_1", "effective_series_loss_ohm_2",
        "effective_series_loss_ohm_3",
        "first_pulse_ratio_0", "first_pulse_ratio_1", "first_pulse_ratio_2", "first_pulse_ratio_3"
    };
    real values [NAMES];
    bit  found [NAMES];

    // parameter file
    task automatic read_parameters();
        string path, line, name, extra;
        int    handle, fields, index, number;
        real   value;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "filkor_model: +model_params=PATH is missing");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "filkor_model: cannot open %s", path);

        number = 0;
        while ($fgets(line, handle)) begin
            number++;
            fields = $sscanf(line, "%s %g %s", name, value, extra);
            if (fields == -1 || fields == 0)
                continue;
            if (name.substr(0, 0) == "#")
                continue;
            if (fields != 2)
                $fatal(1, "filkor_model: %s line %0d is not a name and a number: %s", path, number, line);
            index = -1;
            foreach (names[k])
                if (names[k] == name)
                    index = k;
            if (index < 0)
                $fatal(1, "filkor_model: %s line %0d names unknown parameter %s", path, number, name);
            values[index] = value;
            found[index]  = 1;
        end
        $fclose(handle);

        foreach (names[k])
            if (!found[k])
                $fatal(1, "filkor_model: %s lacks %s", path, names[k]);

        supply_v              = values[0];
        clock_frequency_hz    = values[1];
        stage_count           = values[2];
        stage_capacitance_f   = values[3];
        stage_parasitic_f     = values[4];
        output_capacitance_f  = values[5];
        divider_ratio         = values[6];
        divider_resistance_ohm = values[7];
        reference_v           = values[8];
        comparator_offset_v   = values[9];
        strobe_delay_s        = values[10];
        calibration_sink_a    = values[11];
        load_a                = values[12];
        for (int code = 0; code < 4; code++) begin
            effective_step_v[code]          = values[13 + code];
            effective_series_loss_ohm[code] = values[17 + code];
            first_pulse_ratio[code]         = values[21 + code];
        end
    endtask

    // pump
    // Stage step: VDD C/(C + Cp) - (lost charge + pulse charge)/(C + Cp). The lost charge covers
    // the C_LK leak and the switches' backward conduction at turn-off, since the held block runs
    // see only their sum.
    function automatic real pulse_charge(input int code, input real out_level);
        real stage_c, open_v, charge;
        stage_c = stage_capacitance_f + stage_parasitic_f;
        open_v  = supply_v + stage_count * (ideal_step_v - lost_charge_c[code] / stage_c);
        charge  = (open_v - out_level) / (stage_count / stage_c + effective_series_loss_ohm[code] * clock_frequency_hz);
        return charge > 0.0 ? charge : 0.0;
    endfunction

    // output node, stepped every nanosecond
    real load_now_a;
    always #1 if (ready) begin
        load_now_a = load_a * $tanh((out_v > 0.0 ? out_v : 0.0) / 50e-3)
                   + out_v / divider_resistance_ohm
                   + (CAL_LOAD === 1'b1 ? calibration_sink_a * $tanh((out_v > 0.0 ? out_v : 0.0) / 50e-3) : 0.0);
        out_v = out_v - load_now_a * 1e-9 / output_capacitance_f;
    end

    // comparator at the strobe
    always @(posedge CLK) if (ready) begin
        #(strobe_delay_s * 1e9);
        ABOVE <= (out_v * divider_ratio > reference_v + comparator_offset_v);
    end

    // clock gate and the pulse into OUT
    always @(negedge CLK) if (ready) begin
        if (EN === 1'b1 && (gate_open || ABOVE !== 1'b1)) begin
            PUMP_ON <= 1'b1;
            pulse_charge_c = pulse_charge(CODE, out_v);
            if (!pumped_last_cycle)
                pulse_charge_c = pulse_charge_c * first_pulse_ratio[CODE];
            pumped_last_cycle = 1;
            // node 6 hands its charge on while CLK is low
            #(0.25e9 / clock_frequency_hz);
            out_v = out_v + pulse_charge_c / output_capacitance_f;
            delivered_c = delivered_c + pulse_charge_c;
            pulse_count++;
        end else begin
            PUMP_ON <= 1'b0;
            pumped_last_cycle = 0;
        end
    end

    initial begin
        ABOVE   = 1'b0;
        PUMP_ON = 1'b0;
        out_v   = 0.0;
        read_parameters();
        ideal_step_v = supply_v * stage_capacitance_f / (stage_capacitance_f + stage_parasitic_f);
        for (int code = 0; code < 4; code++)
            lost_charge_c[code] = (ideal_step_v - effective_step_v[code]) * (stage_capacitance_f + stage_parasitic_f);
        ready = 1;
    end

endmodule
