`timescale 1ps / 1fs

module dac_model (
    input  logic        clk,
    input  logic [14:0] therm,   // therm[k-1] is line t_k
    input  logic [3:0]  bin,     // b3..b0
    output real         outp,
    output real         outn
);

    localparam int CELLS = 19;
    localparam int CLASSES = 5;
    localparam int RAIL_POINTS = 181;
    localparam real RAIL_FIRST = -0.5e-9;
    localparam real RAIL_SPACING = 25.0e-12;
    localparam int EDGES = 3;
    localparam int LSB_TOTAL = 255;
    localparam real FULL_SCALE = 4.00e-3;

    // cell order: t1..t15, then b3, b2, b1, b0
    function automatic string cell_name(input int k);
        if (k < 15)
            return $sformatf("t%0d", k + 1);
        return $sformatf("b%0d", 18 - k);
    endfunction

    function automatic int cell_weight(input int k);
        if (k < 15)
            return 16;
        return 1 << (18 - k);
    endfunction

    // settling classes by weight: 16, 8, 4, 2, 1 LSB
    function automatic int cell_class(input int k);
        return (k < 15) ? 0 : k - 14;
    endfunction

    function automatic int class_weight(input int c);
        return 16 >> c;
    endfunction

    // parameters, ideal unless a parameter file is given
    real vddio = 3.3;
    real r_term = 50.0;
    real c_load = 2.0e-12;
    real c_cell_on = 0.0;
    real c_cell_off = 0.0;
    real g_cell_on = 0.0;
    real g_cell_off = 0.0;
    real rail_delay_up = 0.0;
    real rail_delay_down = 0.0;
    real rail_origin = 0.0;
    real rail_shape [RAIL_POINTS];
    real tau_cell [CLASSES];
    real current [CELLS];
    real delay_up [CELLS];
    real delay_down [CELLS];

    // the last edges that switched cells, oldest overwritten first
    real edge_time [EDGES];
    real edge_count [EDGES];
    int edge_next = 0;

    // derived
    real tau_output;
    real c_mean;
    real coefficient_cell [CLASSES];

    // the outputs are exact at every step, so the step need only divide the 125 ps grid of the tone benches
    real step_ps = 25.0;

    localparam int GLOBALS = 10;
    localparam int PER_CLASS = GLOBALS + CLASSES;
    localparam int PER_RAIL = PER_CLASS + RAIL_POINTS;
    localparam int PARAMETERS = PER_RAIL + 3 * CELLS;

    function automatic string parameter_name(input int i);
        string globals [GLOBALS] = '{"vddio", "r_term", "c_load", "c_cell_on", "c_cell_off", "g_cell_on",
                                     "g_cell_off", "rail_delay_up", "rail_delay_down", "rail_origin"};
        if (i < GLOBALS)
            return globals[i];
        if (i < PER_CLASS)
            return $sformatf("tau_cell_%0d", class_weight(i - GLOBALS));
        if (i < PER_RAIL)
            return $sformatf("rail_%03d", i - PER_CLASS);
        i -= PER_RAIL;
        case (i / CELLS)
            0: return {"current_", cell_name(i % CELLS)};
            1: return {"delay_up_", cell_name(i % CELLS)};
            default: return {"delay_down_", cell_name(i % CELLS)};
        endcase
    endfunction

    task automatic set_parameter(input int i, input real value);
        case (i)
            0: vddio = value;
            1: r_term = value;
            2: c_load = value;
            3: c_cell_on = value;
            4: c_cell_off = value;
            5: g_cell_on = value;
            6: g_cell_off = value;
            7: rail_delay_up = value;
            8: rail_delay_down = value;
            9: rail_origin = value;
            default: if (i < PER_CLASS) begin
                tau_cell[i - GLOBALS] = value;
            end else if (i < PER_RAIL) begin
                rail_shape[i - PER_CLASS] = value;
            end else begin
                i -= PER_RAIL;
                case (i / CELLS)
                    0: current[i % CELLS] = value;
                    1: delay_up[i % CELLS] = value;
                    default: delay_down[i % CELLS] = value;
                endcase
            end
        endcase
    endtask

    // one parameter a line, "name value"; every parameter exactly once
    task automatic read_parameters(input string path);
        integer file, count, number;
        string line, name, rest;
        real value;
        logic seen [PARAMETERS];
        int index;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "dac_model: cannot open parameter file %s", path);
        foreach (seen[i])
            seen[i] = 1'b0;
        number = 0;
        while ($fgets(line, file)) begin
            number++;
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count <= 0)
                continue;
            if (count != 2)
                $fatal(1, "dac_model: %s:%0d: not a parameter line", path, number);
            index = -1;
            for (int i = 0; i < PARAMETERS; i++)
                if (parameter_name(i) == name)
                    index = i;
            if (index < 0)
                $fatal(1, "dac_model: %s:%0d: unknown parameter %s", path, number, name);
            if (seen[index])
                $fatal(1, "dac_model: %s:%0d: %s given twice", path, number, name);
            if (value != value || value - value != 0.0)
                $fatal(1, "dac_model: %s:%0d: %s is not finite", path, number, name);
            seen[index] = 1'b1;
            set_parameter(index, value);
        end
        $fclose(file);
        for (int i = 0; i < PARAMETERS; i++)
            if (!seen[i])
                $fatal(1, "dac_model: %s: parameter %s missing", path, parameter_name(i));
        if (r_term <= 0.0 || c_load <= 0.0)
            $fatal(1, "dac_model: %s: termination or load out of range", path);
        for (int c = 0; c < CLASSES; c++)
            if (tau_cell[c] < 0.0)
                $fatal(1, "dac_model: %s: settling of the %0d LSB cells out of range", path, class_weight(c));
    endtask

    // a mode of the cell current as it appears after the output pole; equal time constants are moved apart
    // by a part in a million, because the closed form is singular there
    function automatic real through_pole(input real amplitude, input real tau);
        if (tau <= 0.0 || amplitude == 0.0)
            return 0.0;
        if ($abs(tau - tau_output) < 1.0e-6 * tau_output)
            tau = tau_output * (1.0 + 1.0e-6);
        return amplitude * tau / (tau - tau_output);
    endfunction

    function automatic real apart(input real tau);
        if ($abs(tau - tau_output) < 1.0e-6 * tau_output)
            return tau_output * (1.0 + 1.0e-6);
        return tau;
    endfunction

    initial begin
        string path;
        for (int k = 0; k < CELLS; k++) begin
            current[k] = FULL_SCALE / LSB_TOTAL * cell_weight(k);
            delay_up[k] = 0.5e-9;
            delay_down[k] = 0.5e-9;
        end
        for (int c = 0; c < CLASSES; c++)
            tau_cell[c] = 0.0;
        foreach (rail_shape[i])
            rail_shape[i] = 0.0;
        foreach (edge_time[e]) begin
            edge_time[e] = -1.0;
            edge_count[e] = 0.0;
        end
        if ($value$plusargs("model_parameters=%s", path))
            read_parameters(path);
        void'($value$plusargs("model_step_ps=%f", step_ps));
        c_mean = c_load + LSB_TOTAL * (c_cell_on + c_cell_off) / 2.0;
        tau_output = r_term * c_mean;
        for (int c = 0; c < CLASSES; c++) begin
            tau_cell[c] = (tau_cell[c] > 0.0) ? apart(tau_cell[c]) : 0.0;
            coefficient_cell[c] = through_pole(1.0, tau_cell[c]);
        end
    end

    // cell state: target fraction of the cell current in outp, and the modes of its filtered value
    real target [CELLS];
    real mode_cell [CELLS];
    real mode_output [CELLS];
    real updated [CELLS];
    real pending_time [CELLS];
    real pending_target [CELLS];
    logic pending [CELLS];


    function automatic real now_s();
        return $realtime * 1.0e-12;
    endfunction

    function automatic real decay(input real elapsed, input real tau);
        return (tau > 0.0) ? $exp(-elapsed / tau) : 0.0;
    endfunction

    task automatic advance(input int k, input real time_s);
        real elapsed;
        elapsed = time_s - updated[k];
        mode_cell[k] *= decay(elapsed, tau_cell[cell_class(k)]);
        mode_output[k] *= decay(elapsed, tau_output);
        updated[k] = time_s;
    endtask

    function automatic real filtered(input int k, input real time_s);
        real elapsed;
        elapsed = time_s - updated[k];
        return target[k] + mode_cell[k] * decay(elapsed, tau_cell[cell_class(k)]) + mode_output[k] * decay(elapsed, tau_output);
    endfunction

    // the current moves by step and settles with the time constant of its class; the pole mode
    // keeps the output continuous
    task automatic switch_cell(input int k);
        real step;
        int c;
        c = cell_class(k);
        advance(k, pending_time[k]);
        step = pending_target[k] - target[k];
        mode_cell[k] -= coefficient_cell[c] * step;
        mode_output[k] -= step - coefficient_cell[c] * step;
        target[k] = pending_target[k];
        pending[k] = 1'b0;
    endtask

    // rail disturbance, as measured at the output: every cell switching at an edge adds the rail shape,
    // which scales the current of every cell
    function automatic real rail(input real time_s);
        real total, position;
        int i;
        total = 0.0;
        for (int e = 0; e < EDGES; e++) begin
            if (edge_count[e] == 0.0)
                continue;
            position = (time_s - edge_time[e] - rail_origin - RAIL_FIRST) / RAIL_SPACING;
            if (position < 0.0 || position >= RAIL_POINTS - 1)
                continue;
            i = $rtoi(position);
            total += edge_count[e] * (rail_shape[i] + (position - i) * (rail_shape[i + 1] - rail_shape[i]));
        end
        return total;
    endfunction

    // reset state is code 128
    initial begin
        for (int k = 0; k < CELLS; k++) begin
            target[k] = (k < 8) ? 1.0 : 0.0;
            mode_cell[k] = 0.0;
            mode_output[k] = 0.0;
            updated[k] = 0.0;
            pending[k] = 1'b0;
        end
    end

    // the retiming latches take the lines at the falling clock edge; every cell that switches there
    // loads the rails alike, so each one is late by the rail delay times the number of others
    always @(negedge clk) begin
        real fall_time, switching;
        logic line [CELLS];
        fall_time = now_s();
        switching = 0.0;
        for (int k = 0; k < CELLS; k++) begin
            line[k] = (k < 15) ? therm[k] : bin[18 - k];
            if (pending[k])
                switch_cell(k);
            if ((line[k] === 1'b0 || line[k] === 1'b1) && (line[k] ? 1.0 : 0.0) != target[k])
                switching += 1.0;
        end
        if (switching > 0.0) begin
            edge_time[edge_next] = fall_time;
            edge_count[edge_next] = switching;
            edge_next = (edge_next + 1) % EDGES;
        end
        for (int k = 0; k < CELLS; k++) begin
            if ((line[k] === 1'b0 || line[k] === 1'b1) && (line[k] ? 1.0 : 0.0) != target[k]) begin
                pending[k] = 1'b1;
                pending_target[k] = line[k] ? 1.0 : 0.0;
                pending_time[k] = fall_time + (line[k] ? delay_up[k] + rail_delay_up * (switching - 1.0)
                                                       : delay_down[k] + rail_delay_down * (switching - 1.0));
            end
        end
    end

    // outputs, with the conductance of the cells steered to each side
    always begin
        real time_s, current_p, current_n, conductance_p, conductance_n, scale;
        time_s = now_s();
        current_p = 0.0;
        current_n = 0.0;
        conductance_p = 0.0;
        conductance_n = 0.0;
        for (int k = 0; k < CELLS; k++) begin
            real fraction;
            if (pending[k] && pending_time[k] <= time_s)
                switch_cell(k);
            fraction = filtered(k, time_s);
            current_p += current[k] * fraction;
            current_n += current[k] * (1.0 - fraction);
            conductance_p += cell_weight(k) * (fraction * g_cell_on + (1.0 - fraction) * g_cell_off);
            conductance_n += cell_weight(k) * ((1.0 - fraction) * g_cell_on + fraction * g_cell_off);
        end
        scale = 1.0 + rail(time_s);
        outp = (vddio / r_term - current_p * scale) / (1.0 / r_term + conductance_p);
        outn = (vddio / r_term - current_n * scale) / (1.0 / r_term + conductance_n);
        #(step_ps);
    end

endmodule
