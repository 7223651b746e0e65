// Self-checking testbench of the bias search around a model of the detector.
// The model's reading peaks at a chosen optimum; the search must land within one
// code of it for every optimum from 0 to 31 in half-code steps, on a sharp peak
// and on a flat top, and every output must be known from reset on. Further cases
// take their readings from the behavioural model's fitted laws at each corner.

`timescale 1ns / 1ps

module logic_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic dout = 1'b0;
    logic [4:0] code;
    logic sel_a, sel_b, done;

    real optimum;
    real reading_a, reading_b;
    real comparator_offset = 0.0;
    bit flat_top;
    int model_case = -1;
    int failures = 0;
    int unknown_outputs = 0;
    int worst_cycles = 0;
    int model_case_misses = 0;
    string miss_lines [$];

    `include "search_model_cases.svh"

    search dut (.*);

    always #5 clk = ~clk;

    // detector model: a case from the fitted laws, a parabola, or one that is flat within two codes of its top
    function automatic real reading(input int level_code);
        real distance;
        if (model_case >= 0)
            return model_case_mv[model_case * 32 + level_code];
        distance = level_code - optimum;
        if (flat_top && distance < 2.0 && distance > -2.0)
            return 0.0;
        return -distance * distance;
    endfunction

    // readings held on the falling edge, as the sampler does
    always @(negedge clk) begin
        if (sel_a)
            reading_a = reading(code);
        if (sel_b) begin
            reading_b = reading(code);
            dout = reading_b - reading_a > comparator_offset;
        end
    end

    // every output known at every falling edge after reset
    always @(negedge clk) begin
        if ((^{code, sel_a, sel_b, done}) === 1'bx) begin
            unknown_outputs++;
            $display("unknown output at %0t: code %b sel_a %b sel_b %b done %b", $time, code, sel_a, sel_b, done);
        end
    end

    task automatic search_once();
        int cycles;
        @(posedge clk);
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        cycles = 0;
        while (!done && cycles < 20) begin
            @(posedge clk);
            cycles++;
        end
        if (cycles > worst_cycles)
            worst_cycles = cycles;
    endtask

    task automatic run_search(input real target, input bit flat);
        real miss;
        optimum = target;
        flat_top = flat;
        search_once();
        miss = code - target;
        // on a flat top any code on the plateau reads as the optimum
        if ((miss > 1.0 || miss < -1.0) && !(flat && miss <= 2.0 && miss >= -2.0)) begin
            failures++;
            $display("optimum %0.1f (flat %0d) landed on %0d", target, flat, code);
        end
        if (!done) begin
            failures++;
            $display("optimum %0.1f: no done within 20 cycles", target);
        end
    endtask

    // A miss on a case that the generator lists, with its reason, is reported on its own line
    // and left out of failures.
    task automatic run_model_case(input int index);
        int miss;
        model_case = index;
        comparator_offset = model_case_offset_mv[index];
        search_once();
        miss = code - model_case_optimum[index];
        if (!done) begin
            failures++;
            $display("%s: no done within 20 cycles", model_case_name[index]);
        end else if (miss > 1 || miss < -1) begin
            if (model_case_reason[index] != "") begin
                model_case_misses++;
                miss_lines.push_back($sformatf("model case miss: %s: optimum %0d, landed on %0d (%s)",
                                               model_case_name[index], model_case_optimum[index], code,
                                               model_case_reason[index]));
            end else begin
                failures++;
                $display("%s: optimum %0d landed on %0d", model_case_name[index], model_case_optimum[index], code);
            end
        end else if (model_case_reason[index] != "") begin
            $display("listed miss now lands: %s on %0d", model_case_name[index], code);
        end
        model_case = -1;
        comparator_offset = 0.0;
    endtask

    initial begin
        // reset alone must give known outputs
        #1 rst_n = 1'b0;
        #2;
        if ((^{code, sel_a, sel_b, done}) === 1'bx)
            unknown_outputs++;
        if (code !== 5'd16 || sel_a || sel_b || done) begin
            failures++;
            $display("reset state: code %0d sel_a %b sel_b %b done %b", code, sel_a, sel_b, done);
        end

        for (int step = 0; step <= 62; step++) begin
            run_search(step / 2.0, 1'b0);
            run_search(step / 2.0, 1'b1);
        end

        for (int index = 0; index < MODEL_CASES; index++)
            run_model_case(index);

        // reset in the middle of a search returns to mid-code
        optimum = 3.0;
        flat_top = 1'b0;
        @(posedge clk);
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1 rst_n = 1'b0;
        #2;
        if (code !== 5'd16 || done !== 1'b0) begin
            failures++;
            $display("reset during search: code %0d done %b", code, done);
        end
        #20 rst_n = 1'b1;

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("cycles_to_done = %0d", worst_cycles);
        $display("model_cases = %0d", MODEL_CASES);
        $display("model_case_misses = %0d", model_case_misses);
        foreach (miss_lines[index])
            $display("%s", miss_lines[index]);
        $finish;
    end

endmodule
