`timescale 1ps / 1fs

module tone_tb;

    localparam real PERIOD_PS = 4000.0;
    localparam real CLOCK_TO_LINE_PS = 350.0;
    localparam real SAMPLE_PS = 125.0;

    logic clk = 1'b0;
    logic [14:0] therm;
    logic [3:0] bin;
    real outp, outn;

    dac_model dut (.clk(clk), .therm(therm), .bin(bin), .outp(outp), .outn(outn));

    int codes [$];
    int periods;
    string codes_path, output_path;
    integer output_file;

    task automatic apply(input int code);
        for (int k = 1; k <= 15; k++)
            therm[k - 1] = (code >> 4) >= k;
        bin = code[3:0];
    endtask

    // code file, one code a line
    initial begin
        integer file, status, code;
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "tone_tb: no +codes=PATH");
        if (!$value$plusargs("output=%s", output_path))
            $fatal(1, "tone_tb: no +output=PATH");
        if (!$value$plusargs("periods=%d", periods))
            $fatal(1, "tone_tb: no +periods=N");
        file = $fopen(codes_path, "r");
        if (file == 0)
            $fatal(1, "tone_tb: cannot open %s", codes_path);
        while (!$feof(file)) begin
            status = $fscanf(file, "%d\n", code);
            if (status != 1)
                $fatal(1, "tone_tb: unreadable line in %s", codes_path);
            if (code < 0 || code > 255)
                $fatal(1, "tone_tb: code %0d out of range in %s", code, codes_path);
            codes.push_back(code);
        end
        $fclose(file);
        if (codes.size() == 0)
            $fatal(1, "tone_tb: no codes in %s", codes_path);
    end

    // clock rises at 2 ns into each period, as in the transistor benches
    initial begin
        #(PERIOD_PS / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD_PS / 2);
            clk = 1'b0;
            #(PERIOD_PS / 2);
        end
    end

    // the decoder's lines follow the rising edge
    initial begin
        apply(128);
        #(PERIOD_PS / 2 + CLOCK_TO_LINE_PS);
        for (int i = 0; i < periods; i++) begin
            apply(codes[i % codes.size()]);
            #(PERIOD_PS);
        end
    end

    // samples are taken just after the model's own step at the same time
    initial begin
        output_file = $fopen(output_path, "w");
        if (output_file == 0)
            $fatal(1, "tone_tb: cannot write %s", output_path);
        $fdisplay(output_file, "time v(outp) v(outn)");
        #0.001;
        for (longint n = 0; n * SAMPLE_PS <= periods * PERIOD_PS + PERIOD_PS; n++) begin
            $fdisplay(output_file, "%.6e %.9f %.9f", n * SAMPLE_PS * 1.0e-12, outp, outn);
            #(SAMPLE_PS);
        end
        $fclose(output_file);
        $finish;
    end

endmodule
