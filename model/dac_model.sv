`timescale 1ps / 1fs

module dac_model (
    input  logic        clk,
    input  logic [14:0] therm,   // therm[k-1] is line t_k
    input  logic [3:0]  bin,     // b3..b0
    output real         outp,
    output real         outn
);

    localparam int CELLS = 19;
    localparam real FULL_SCALE = 4.00e-3;

    // the outputs are exact at every step, so the step need only divide the 125 ps grid of the tone benches
    real step_ps = 25.0;
    initial void'($value$plusargs("model_step_ps=%f", step_ps));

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

    // parameters
    real vddio = 3.3;
    real r_term = 50.0;
    real c_load = 2.0e-12;
    real current [CELLS];
    real delay_up [CELLS];
    real delay_down [CELLS];

    initial begin
        for (int k = 0; k < CELLS; k++) begin
            current[k] = FULL_SCALE / 255.0 * cell_weight(k);
            delay_up[k] = 0.5e-9;
            delay_down[k] = 0.5e-9;
        end
    end

    // cell state: target fraction of the cell current in outp, and its filtered value
    real target [CELLS];
    real filtered [CELLS];
    real updated [CELLS];
    real pending_time [CELLS];
    real pending_target [CELLS];
    logic pending [CELLS];

    function automatic real now_s();
        return $realtime * 1.0e-12;
    endfunction

    // a cell's filtered fraction relaxes to its target with the output pole
    function automatic real relaxed(input int k, input real time_s);
        return target[k] + (filtered[k] - target[k]) * $exp(-(time_s - updated[k]) / (r_term * c_load));
    endfunction

    task automatic advance(input int k, input real time_s);
        filtered[k] = relaxed(k, time_s);
        updated[k] = time_s;
    endtask

    // reset state is code 128
    initial begin
        for (int k = 0; k < CELLS; k++) begin
            target[k] = (k < 8) ? 1.0 : 0.0;
            filtered[k] = target[k];
            updated[k] = 0.0;
            pending[k] = 1'b0;
        end
    end

    // the retiming latches take the lines at the falling clock edge
    wire [CELLS-1:0] lines = {therm, bin};

    always @(negedge clk) begin
        real edge_time;
        logic line;
        edge_time = now_s();
        for (int k = 0; k < CELLS; k++) begin
            line = (k < 15) ? therm[k] : bin[18 - k];
            if (line !== 1'b0 && line !== 1'b1)
                continue;
            if (pending[k]) begin
                advance(k, pending_time[k]);
                target[k] = pending_target[k];
                pending[k] = 1'b0;
            end
            if ((line ? 1.0 : 0.0) != target[k]) begin
                pending[k] = 1'b1;
                pending_target[k] = line ? 1.0 : 0.0;
                pending_time[k] = edge_time + (line ? delay_up[k] : delay_down[k]);
            end
        end
    end

    // outputs
    always begin
        real time_s, sum_p, sum_n;
        time_s = now_s();
        sum_p = 0.0;
        sum_n = 0.0;
        for (int k = 0; k < CELLS; k++) begin
            real fraction;
            if (pending[k] && pending_time[k] <= time_s) begin
                advance(k, pending_time[k]);
                target[k] = pending_target[k];
                pending[k] = 1'b0;
            end
            fraction = relaxed(k, time_s);
            sum_p += current[k] * fraction;
            sum_n += current[k] * (1.0 - fraction);
        end
        outp = vddio - r_term * sum_p;
        outn = vddio - r_term * sum_n;
        #(step_ps);
    end

endmodule
