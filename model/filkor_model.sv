`timescale 1ns/1ps

// Real-number model of Filkor: the six pump nodes, the divider, the comparator and the clock gate.
// Each enabled half cycle steps the nodes whose plates rise by VDD C/(C + Cp) and moves charge
// through every switch that conducts, integrating the switch's current against its on-drop from
// the slice runs over the half cycle. Parameters come from the file PARAMS, or +filkor_params=PATH.
module filkor_model #(
    parameter string PARAMS = "filkor_tt.params",
    // how often the port OUT is refreshed between events, in ns (+filkor_out_step_ns)
    parameter real   OUT_STEP_NS = 1.0
) (
    input  logic       CLK,
    input  logic       EN,
    input  logic [1:0] CODE,
    input  logic [3:0] TRIM,
    input  logic       CAL_LOAD,
    input  real        REF,
    input  real        ILOAD,
    output real        OUT,
    output logic       ABOVE,
    output logic       PUMP_ON
);

    localparam int STAGES = 6;
    localparam int LEVELS = 3;
    localparam int DROPS = 4;
    localparam int SUBSTEPS = 8;

    localparam int MOST_PARAMETERS = 512;
    string parameter_names [0:MOST_PARAMETERS-1];
    real   parameter_values [0:MOST_PARAMETERS-1];
    int    parameter_count = 0;

    // node voltages with their plates low, and the plates
    real node_v [1:STAGES];
    bit  plate [1:STAGES];
    real out_v;
    real node_c [1:STAGES];
    real step_v [1:STAGES];
    real output_c;

    bit  gate_open = 0;
    bit  hold = 0;
    real hold_v = 0.0;
    bit  cycle_on = 0;
    real delivered_c = 0.0;
    int  pulse_count = 0;
    bit  ready = 0;

    // parameter file
    function automatic int find(input string name);
        for (int index = 0; index < parameter_count; index++)
            if (parameter_names[index] == name)
                return index;
        return -1;
    endfunction

    function automatic real value(input string name);
        int index;
        index = find(name);
        if (index < 0)
            $fatal(1, "filkor_model: the parameter file lacks %s", name);
        return parameter_values[index];
    endfunction

    task automatic read_parameters();
        string path, line, name, extra;
        int    handle, fields, number;
        real   number_value;

        path = PARAMS;
        void'($value$plusargs("filkor_params=%s", path));
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "filkor_model: cannot open %s", path);
        number = 0;
        while ($fgets(line, handle)) begin
            number++;
            fields = $sscanf(line, "%s %g %s", name, number_value, extra);
            if (fields <= 0 || name.substr(0, 0) == "#")
                continue;
            if (fields != 2)
                $fatal(1, "filkor_model: %s line %0d is not a name and a number: %s", path, number, line);
            if (find(name) >= 0)
                $fatal(1, "filkor_model: %s line %0d sets %s again", path, number, name);
            if (parameter_count == MOST_PARAMETERS)
                $fatal(1, "filkor_model: %s has more than %0d parameters", path, MOST_PARAMETERS);
            parameter_names[parameter_count] = name;
            parameter_values[parameter_count] = number_value;
            parameter_count++;
        end
        $fclose(handle);
    endtask

    // slice tables: charge a cycle by kind (even, odd, output, input), side (upper, lower), code,
    // level and on-drop
    real table_c [0:3][0:1][0:3][0:LEVELS-1][0:DROPS-1];
    real level_grid_v [0:3][0:LEVELS-1];
    real drop_grid_v [0:DROPS-1];
    real on_time_s, phase_delay_s, supply_v, divider_ohm, sink_a, strobe_delay_s, offset_v;
    real tap_ratio [0:15];

    function automatic string kind_name(input int kind);
        return kind == 0 ? "even" : kind == 1 ? "odd" : kind == 2 ? "output" : "input";
    endfunction

    task automatic load_tables();
        string side;
        for (int drop = 0; drop < DROPS; drop++)
            drop_grid_v[drop] = value($sformatf("on_v_%0d", drop));
        for (int kind = 0; kind < 4; kind++)
            for (int level = 0; level < LEVELS; level++) begin
                level_grid_v[kind][level] = kind == 3 ? 0.0 : value($sformatf("level_v_%s_%0d", kind_name(kind), level));
                for (int upper = 0; upper < 2; upper++)
                    for (int code = 0; code < 4; code++)
                        for (int drop = 0; drop < DROPS; drop++) begin
                            side = upper ? "hi" : "lo";
                            table_c[kind][upper][code][level][drop] = kind == 3
                                ? value($sformatf("charge_input_%s_%0d_%0d", side, code, drop))
                                : value($sformatf("charge_%s_%s_%0d_%0d_%0d", kind_name(kind), side, code, level, drop));
                        end
            end
    endtask

    // one switch's charges against on-drop at its level, straight between the table's levels
    real upper_c [0:DROPS-1];
    real lower_c [0:DROPS-1];
    real substep_c [0:SUBSTEPS-1];

    task automatic at_level(input int kind, input int code, input real level);
        int  index;
        real share;
        index = 0;
        while (index < LEVELS - 2 && level > level_grid_v[kind][index + 1])
            index++;
        share = kind == 3 ? 0.0 : (level - level_grid_v[kind][index]) / (level_grid_v[kind][index + 1] - level_grid_v[kind][index]);
        share = share < 0.0 ? 0.0 : share > 1.0 ? 1.0 : share;
        for (int drop = 0; drop < DROPS; drop++) begin
            upper_c[drop] = table_c[kind][1][code][index][drop]
                          + share * (table_c[kind][1][code][index + 1][drop] - table_c[kind][1][code][index][drop]);
            lower_c[drop] = table_c[kind][0][code][index][drop]
                          + share * (table_c[kind][0][code][index + 1][drop] - table_c[kind][0][code][index][drop]);
        end
    endtask

    // straight between the table's drops, and on along the last segment beyond them
    function automatic real along(input bit upper, input real drop_v);
        int  index;
        real low, high;
        index = 0;
        if (drop_v < 0.0)
            drop_v = 0.0;
        while (index < DROPS - 2 && drop_v > drop_grid_v[index + 1])
            index++;
        low  = upper ? upper_c[index] : lower_c[index];
        high = upper ? upper_c[index + 1] : lower_c[index + 1];
        return low + (drop_v - drop_grid_v[index]) * (high - low) / (drop_grid_v[index + 1] - drop_grid_v[index]);
    endfunction

    // One switch for one half cycle. The slice held its nodes stiff, so its charge over the on-time
    // gives the switch's current at that drop; here the drop falls as the charge moves (midpoint
    // steps). Returns the charge taken from the lower node in TAKEN and given to the upper in ADDED.
    task automatic conduct(input int kind, input int code, input real level, input real drop_v,
                           input real lower_node_c, input real upper_node_c, output real taken, output real added);
        real step, forward, current_a, middle_v, zero_c, per_volt, leak;
        at_level(kind, code, level);
        step = on_time_s / SUBSTEPS;
        per_volt = 1.0 / lower_node_c + (upper_node_c > 0.0 ? 1.0 / upper_node_c : 0.0);
        zero_c = upper_c[0];
        forward = 0.0;
        for (int index = 0; index < SUBSTEPS; index++) begin
            current_a = drop_v > 0.0 ? (along(1, drop_v) - zero_c) / on_time_s : 0.0;
            middle_v = drop_v - 0.5 * current_a * step * per_volt;
            current_a = middle_v > 0.0 ? (along(1, middle_v) - zero_c) / on_time_s : 0.0;
            forward += current_a * step;
            substep_c[index] = current_a * step;
            drop_v  -= current_a * step * per_volt;
        end
        // the input's source is VDD, so its own offsets come from the supply
        if (kind == 3) begin
            taken = 0.0;
            added = forward;
        end else begin
            leak  = along(0, drop_v) - along(1, drop_v);
            added = forward + zero_c;
            taken = added + leak;
        end
    endtask

    function automatic real node_now(input int node);
        return node_v[node] + (plate[node] ? step_v[node] : 0.0);
    endfunction

    real output_substeps [0:SUBSTEPS-1];
    real output_offset_c;

    // switches that conduct while the PHA plates (nodes 2, 4, 6) are high
    task automatic half_a(input int code);
        real taken, added;
        advance();
        for (int node = 1; node <= STAGES; node++)
            plate[node] = node % 2 == 0;
        conduct(3, code, supply_v, supply_v - node_now(1), node_c[1], 0.0, taken, added);
        node_v[1] += added / node_c[1];
        for (int lower = 2; lower < STAGES; lower += 2) begin
            conduct(0, code, node_v[lower], node_now(lower) - node_now(lower + 1), node_c[lower],
                    node_c[lower + 1], taken, added);
            node_v[lower] -= taken / node_c[lower];
            node_v[lower + 1] += added / node_c[lower + 1];
        end
        conduct(2, code, node_v[STAGES], node_now(STAGES) - out_v, node_c[STAGES], hold ? 0.0 : output_c,
                taken, added);
        node_v[STAGES] -= taken / node_c[STAGES];
        // OUT takes the charge as the switch passes it, from the phase's rise
        for (int index = 0; index < SUBSTEPS; index++)
            output_substeps[index] = substep_c[index];
        output_offset_c = added;
        #(phase_delay_s * 1e9);
        for (int index = 0; index < SUBSTEPS; index++) begin
            #(on_time_s / SUBSTEPS * 1e9);
            advance();
            if (!hold)
                out_v += output_substeps[index] / output_c;
            output_offset_c -= output_substeps[index];
        end
        if (!hold)
            out_v += output_offset_c / output_c;
        advance();
        delivered_c += added;
        pulse_count++;
    endtask

    // switches that conduct while the PHB plates (nodes 1, 3, 5) are high
    task automatic half_b(input int code);
        real taken, added;
        advance();
        for (int node = 1; node <= STAGES; node++)
            plate[node] = node % 2 == 1;
        for (int lower = 1; lower < STAGES; lower += 2) begin
            conduct(1, code, node_v[lower], node_now(lower) - node_now(lower + 1), node_c[lower],
                    node_c[lower + 1], taken, added);
            node_v[lower] -= taken / node_c[lower];
            node_v[lower + 1] += added / node_c[lower + 1];
        end
    endtask

    // Loads. Between events OUT falls under the load taken at the event before (the host, the
    // divider and the midpoint resistors of OUT's own capacitor pair), and nodes 4 to 6 leak through
    // their midpoint resistors to their plates; advance() brings both to the present and takes the
    // load anew. Every event that reads or moves OUT calls it, and so does a change of ILOAD or
    // CAL_LOAD, so how often the port is refreshed moves the model's decisions only by rounding.
    // The host's sink and the calibration sink stop at 0 V.
    real     load_now_a = 0.0, midpoint_ohm, out_step_ns;
    realtime advanced_ns = 0.0;

    function automatic real load_a(input real level);
        real above;
        above = level > 0.0 ? level : 0.0;
        return ILOAD * $tanh(above / 50e-3) + level / divider_ohm + level / (2.0 * midpoint_ohm)
             + (CAL_LOAD === 1'b1 ? sink_a * $tanh(above / 50e-3) : 0.0);
    endfunction

    task automatic advance();
        real elapsed_s;
        elapsed_s = ($realtime - advanced_ns) * 1e-9;
        if (hold)
            out_v = hold_v;
        else
            out_v -= load_now_a * elapsed_s / output_c;
        for (int node = 4; node <= STAGES; node++)
            node_v[node] -= node_v[node] / (2.0 * midpoint_ohm) * elapsed_s / node_c[node];
        advanced_ns = $realtime;
        load_now_a = load_a(out_v);
        OUT = out_v;
    endtask

    always @(ILOAD or CAL_LOAD) if (ready) advance();

    // the port, for observers, every OUT_STEP_NS (+filkor_out_step_ns)
    initial begin
        wait (ready);
        forever begin
            #(out_step_ns);
            advance();
        end
    end

    // comparator at the strobe
    always @(posedge CLK) if (ready) begin
        #(strobe_delay_s * 1e9);
        advance();
        ABOVE <= (out_v * tap_ratio[TRIM] > REF + offset_v);
    end

    // clock gate at the falling edge; the PHA half runs while CLK is low, the PHB half while it is high
    always @(negedge CLK) if (ready) begin
        if (EN === 1'b1 && (gate_open || ABOVE !== 1'b1)) begin
            PUMP_ON <= 1'b1;
            cycle_on = 1;
            half_a(CODE);
        end else begin
            PUMP_ON <= 1'b0;
            cycle_on = 0;
            for (int node = 1; node <= STAGES; node++)
                plate[node] = 0;
        end
    end

    always @(posedge CLK) if (ready && cycle_on)
        half_b(CODE);

    initial begin
        ABOVE   = 1'b0;
        PUMP_ON = 1'b0;
        read_parameters();
        midpoint_ohm = value("midpoint_resistance_ohm");
        supply_v = value("supply_v");
        on_time_s = value("on_time_s");
        phase_delay_s = value("phase_delay_s");
        divider_ohm = value("divider_resistance_ohm");
        sink_a = value("calibration_sink_a");
        strobe_delay_s = value("strobe_delay_s");
        offset_v = value("comparator_offset_v");
        for (int code = 0; code < 16; code++)
            tap_ratio[code] = value($sformatf("tap_ratio_%0d", code));
        load_tables();
        for (int node = 1; node <= STAGES; node++) begin
            node_c[node] = value($sformatf("node_capacitance_f_%0d", node)) + value($sformatf("node_parasitic_f_%0d", node));
            step_v[node] = supply_v * value($sformatf("node_capacitance_f_%0d", node)) / node_c[node];
            node_v[node] = value($sformatf("rest_v_%0d", node));
            plate[node]  = 0;
        end
        output_c = value("load_capacitance_f") + value("output_capacitor_f") + value("output_parasitic_f");
        out_v = value("rest_out_v");
        out_step_ns = OUT_STEP_NS;
        void'($value$plusargs("filkor_out_step_ns=%g", out_step_ns));
        if (!(out_step_ns > 0.0))
            $fatal(1, "filkor_model: the port step must be above 0 ns, not %g", out_step_ns);
        advance();
        ready = 1;
    end

endmodule
