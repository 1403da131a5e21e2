`timescale 1ns/1ps

// Self-checking testbench of shirova_logic against its own reference model
module shirova_logic_tb;

    localparam int PERIOD = 1000;
    localparam int WAKE_EDGES = 8;
    localparam int RANDOM_RUNS = 3;
    localparam int RANDOM_LENGTH = 100;
    localparam int MIXED_LENGTH = 300;
    localparam int REPORT_LIMIT = 10;
    localparam int COPIES = 3;

    // Three copies of the register start differently and share every input
    // once started: copy 0 in reset and power-down, copy 1 in reset with en
    // high, copy 2 in power-down alone. The code is nonzero from time 0.
    logic clk = 1'b0;
    logic [COPIES-1:0] rst_n = 3'b100;
    logic [COPIES-1:0] en = 3'b010;
    logic [7:0] code = 8'hA5;
    wire [COPIES-1:0][20:0] lines;

    int failures = 0;
    int reset_unknowns = 0;
    logic [255:0] compared = '0;
    logic [7:0] held = 8'd0;
    int seed = 20;

    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        shirova_logic dut (
            .clk(clk),
            .rst_n(rst_n[copy]),
            .en(en[copy]),
            .code(code),
            .lines(lines[copy])
        );
    end

    always #(PERIOD / 2) clk = ~clk;

    // reference model
    function automatic logic [19:0] expected(input logic [7:0] value);
        logic [19:0] result;
        logic [15:0] segments;
        segments = (16'd1 << value[7:4]) - 16'd1;
        result[14:0] = segments[14:0];
        result[15] = value[0];
        result[16] = value[1];
        result[17] = value[2];
        result[18] = value[3];
        result[19] = ~|value;
        return result;
    endfunction

    function automatic logic [20:0] shown(input logic [7:0] value, input logic asleep);
        return {asleep, expected(value)};
    endfunction

    function automatic int unknowns(input logic [20:0] value, input int width);
        int count = 0;
        for (int k = 0; k < width; k++)
            if ($isunknown(value[k]))
                count++;
        return count;
    endfunction

    function automatic int draw(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    task automatic report(input string where, input int copy, input logic [20:0] want);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("mismatch %s at %0t: copy %0d, lines %b, expected %b",
                     where, $time, copy, lines[copy], want);
    endtask

    task automatic check(input string where, input logic [7:0] value);
        compared[value] = 1'b1;
        for (int copy = 0; copy < COPIES; copy++)
            if (lines[copy] !== shown(value, 1'b0))
                report(where, copy, shown(value, 1'b0));
    endtask

    // Code 0 after reset or power-down. Every line must be known as well as
    // right, the sleep line included.
    task automatic check_clear(input string where, input logic asleep);
        for (int copy = 0; copy < COPIES; copy++) begin
            reset_unknowns += unknowns(lines[copy], 21);
            if (lines[copy] !== shown(8'd0, asleep))
                report(where, copy, shown(8'd0, asleep));
        end
    endtask

    task automatic check_copy(input string where, input int copy, input logic asleep);
        reset_unknowns += unknowns(lines[copy], 21);
        if (lines[copy] !== shown(8'd0, asleep))
            report(where, copy, shown(8'd0, asleep));
    endtask

    task automatic check_code_lines(input string where, input int copy);
        logic [20:0] seen;
        seen = lines[copy];
        reset_unknowns += unknowns(seen, 20);
        if (seen[19:0] !== expected(8'd0))
            report(where, copy, shown(8'd0, seen[20]));
    endtask

    // Called at a falling edge, which is where the code changes. The old code
    // must still be held just before the rising edge, the new one just after.
    task automatic apply(input logic [7:0] value);
        code = value;
        #(PERIOD / 2 - 1);
        check("before the edge", held);
        @(posedge clk);
        #1;
        check("after the edge", value);
        held = value;
        @(negedge clk);
    endtask

    // Edges of the wake count, numbered from the first edge with sleep low
    // after a clear. The code changes every period and must not reach the lines.
    task automatic count_edges(input int first, input int last);
        for (int n = first; n <= last; n++) begin
            code = 8'($random(seed)) | 8'h01;
            #(PERIOD / 2 - 1);
            check_clear("before an edge of the count", 1'b0);
            @(posedge clk);
            #1;
            check_clear("edge of the count", 1'b0);
            @(negedge clk);
        end
    endtask

    // the eighth edge with sleep low loads the code waiting at it
    task automatic load(input logic [7:0] value);
        code = value;
        #(PERIOD / 2 - 1);
        check_clear("before the loading edge", 1'b0);
        @(posedge clk);
        #1;
        check("first code after the count", value);
        held = value;
        @(negedge clk);
    endtask

    task automatic settle(input logic [7:0] value);
        count_edges(1, WAKE_EDGES - 1);
        load(value);
    endtask

    // rst_n low across one edge, released at the falling edge after it
    task automatic reset_release;
        code = 8'($random(seed)) | 8'h01;
        #(PERIOD / 4);
        rst_n = '0;
        #1;
        check_clear("reset asserted", 1'b0);
        @(posedge clk);
        #1;
        check_clear("clock in reset", 1'b0);
        @(negedge clk);
        rst_n = '1;
        held = 8'd0;
    endtask

    task automatic reset_between_edges(input logic [7:0] next_value);
        reset_release();
        settle(next_value);
    endtask

    // en falls between edges and stays low while the code keeps changing
    task automatic power_down(input int edges);
        code = 8'($random(seed)) | 8'h01;
        #(PERIOD / 4);
        check("before en falls", held);
        en = '0;
        #1;
        check_clear("en fallen", 1'b1);
        for (int n = 0; n < edges; n++) begin
            @(posedge clk);
            #1;
            check_clear("clock in power-down", 1'b1);
            @(negedge clk);
            code = 8'($random(seed)) | 8'h01;
        end
        held = 8'd0;
    endtask

    // en rises between edges with a code waiting. The next edge drops sleep
    // with the lines at code 0, and the count starts on the edge after it.
    task automatic wake;
        code = 8'($random(seed)) | 8'h01;
        #(PERIOD / 4);
        en = '1;
        #1;
        check_clear("en risen", 1'b1);
        #(PERIOD / 4 - 2);
        check_clear("before the waking edge", 1'b1);
        @(posedge clk);
        #1;
        check_clear("waking edge", 1'b0);
        @(negedge clk);
        held = 8'd0;
    endtask

    task automatic wake_up(input logic [7:0] value);
        wake();
        settle(value);
    endtask

    task automatic en_pulse_while_asleep;
        code = 8'($random(seed)) | 8'h01;
        #(PERIOD / 4);
        en = '1;
        #(PERIOD / 8);
        en = '0;
        #1;
        check_clear("en pulsed high", 1'b1);
        @(posedge clk);
        #1;
        check_clear("edge after the pulse", 1'b1);
        @(negedge clk);
    endtask

    // A short low pulse on en costs a whole wake-up, because sleep is set at once.
    task automatic en_dip_while_awake(input logic [7:0] value);
        code = value;
        #(PERIOD / 4);
        en = '0;
        #1;
        check_clear("en dipped", 1'b1);
        #(PERIOD / 8);
        en = '1;
        #1;
        check_clear("en back", 1'b1);
        @(posedge clk);
        #1;
        check_clear("edge after the dip", 1'b0);
        @(negedge clk);
        held = 8'd0;
        settle(value);
    endtask

    // A short rst_n pulse between edges restarts the count, so the edge after
    // it is the first of a new count.
    task automatic reset_pulse_during_count(input logic [7:0] value, input int counted);
        count_edges(1, counted);
        code = 8'($random(seed)) | 8'h01;
        #(PERIOD / 4);
        rst_n = '0;
        #1;
        check_clear("reset pulsed in the count", 1'b0);
        #(PERIOD / 8);
        rst_n = '1;
        #1;
        check_clear("reset released in the count", 1'b0);
        @(posedge clk);
        #1;
        check_clear("edge after the reset pulse", 1'b0);
        @(negedge clk);
        count_edges(2, WAKE_EDGES - 1);
        load(value);
    endtask

    // A short low pulse on en in the count restarts the whole wake-up
    task automatic en_dip_during_count(input logic [7:0] value, input int counted);
        count_edges(1, counted);
        code = 8'($random(seed)) | 8'h01;
        #(PERIOD / 4);
        en = '0;
        #1;
        check_clear("en dipped in the count", 1'b1);
        #(PERIOD / 8);
        en = '1;
        #1;
        check_clear("en back in the count", 1'b1);
        @(posedge clk);
        #1;
        check_clear("waking edge after the dip", 1'b0);
        @(negedge clk);
        held = 8'd0;
        settle(value);
    endtask

    // rst_n pulses low and high while en is low, then wakes as usual
    task automatic reset_during_power_down;
        code = 8'($random(seed)) | 8'h01;
        #(PERIOD / 4);
        rst_n = '0;
        #1;
        check_clear("reset in power-down", 1'b1);
        @(posedge clk);
        #1;
        check_clear("clock in reset and power-down", 1'b1);
        @(negedge clk);
        code = 8'($random(seed)) | 8'h01;
        #(PERIOD / 4);
        rst_n = '1;
        #1;
        check_clear("reset released in power-down", 1'b1);
        @(posedge clk);
        #1;
        check_clear("clock after the release", 1'b1);
        @(negedge clk);
    endtask

    // rst_n low during power-down and still low when en rises
    task automatic wake_in_reset(input logic [7:0] value);
        rst_n = '0;
        code = value;
        #(PERIOD / 4);
        en = '1;
        #1;
        check_clear("en risen in reset", 1'b1);
        @(posedge clk);
        #1;
        check_clear("waking edge in reset", 1'b0);
        @(negedge clk);
        @(posedge clk);
        #1;
        check_clear("edge in reset after waking", 1'b0);
        @(negedge clk);
        rst_n = '1;
        held = 8'd0;
        settle(value);
    endtask

    // en falls while rst_n is low, and rst_n is released during power-down
    task automatic power_down_in_reset;
        code = 8'($random(seed)) | 8'h01;
        #(PERIOD / 4);
        rst_n = '0;
        #1;
        check_clear("reset keeps sleep low", 1'b0);
        #(PERIOD / 8);
        en = '0;
        #1;
        check_clear("en fallen in reset", 1'b1);
        @(posedge clk);
        #1;
        check_clear("clock in reset and power-down", 1'b1);
        @(negedge clk);
        rst_n = '1;
        #1;
        check_clear("reset released in power-down", 1'b1);
        @(posedge clk);
        #1;
        check_clear("clock in power-down", 1'b1);
        @(negedge clk);
        held = 8'd0;
    endtask

    // Random en and rst_n changes between edges, against a cycle model of
    // the register: the sleep line, the edges with sleep low since the last
    // clear (the code loads from the eighth on), and the code that the lines show.
    logic model_sleep;
    int model_edges;
    logic [7:0] model_code;

    task automatic check_model(input string where);
        compared[model_code] = 1'b1;
        for (int copy = 0; copy < COPIES; copy++)
            if (lines[copy] !== shown(model_code, model_sleep))
                report(where, copy, shown(model_code, model_sleep));
    endtask

    task automatic model_edge;
        logic asleep_before;
        asleep_before = model_sleep;
        if (en[0])
            model_sleep = 1'b0;
        if (!en[0] || !rst_n[0]) begin
            model_edges = 0;
            model_code = 8'd0;
        end else begin
            if (!asleep_before && model_edges < WAKE_EDGES)
                model_edges++;
            model_code = model_edges == WAKE_EDGES ? code : 8'd0;
        end
    endtask

    task automatic mixed_run(input int length);
        model_sleep = 1'b0;
        model_edges = WAKE_EDGES;
        model_code = held;
        for (int n = 0; n < length; n++) begin
            code = 8'($random(seed));
            #(1 + draw(PERIOD / 2 - 4));
            if (draw(en[0] ? 16 : 3) == 0)
                en = ~en;
            if (draw(rst_n[0] ? 16 : 3) == 0)
                rst_n = ~rst_n;
            if (!en[0]) begin
                model_sleep = 1'b1;
                model_edges = 0;
                model_code = 8'd0;
            end
            if (!rst_n[0]) begin
                model_edges = 0;
                model_code = 8'd0;
            end
            #1;
            check_model("mixed, after en or rst_n");
            @(posedge clk);
            model_edge();
            #1;
            check_model("mixed, after the edge");
            @(negedge clk);
        end

        // back to a running register
        en = '1;
        rst_n = '1;
        while (model_sleep || model_edges < WAKE_EDGES) begin
            code = 8'($random(seed));
            #(PERIOD / 2 - 1);
            check_model("mixed, before an edge of the last count");
            @(posedge clk);
            model_edge();
            #1;
            check_model("mixed, running again");
            @(negedge clk);
        end
        held = model_code;
        apply(8'($random(seed)));
    endtask

    logic [7:0] hard_steps[] = '{8'd0, 8'd255, 8'd0, 8'd127, 8'd128, 8'd127, 8'd15, 8'd16,
                                 8'd240, 8'd239, 8'd1, 8'd0, 8'd254, 8'd1};

    initial begin
        // Start. With en high from time 0 nothing sets copy 1's sleep line
        // before the first edge, as in silicon, so only its code lines are
        // judged until then. Its reset is released after that edge, because
        // a release before it would leave the loading edge to sleep's
        // power-up state.
        #1;
        check_copy("start in reset and power-down", 0, 1'b1);
        check_code_lines("start in reset", 1);
        check_copy("start in power-down", 2, 1'b1);

        // en rises before the first edge, so copy 2 counts from the clear of
        // the register's start-up block alone
        #(PERIOD / 4 - 1);
        en = '1;
        #1;
        check_copy("en risen in reset before the first edge", 0, 1'b1);
        check_code_lines("en high in reset before the first edge", 1);
        check_copy("en risen before the first edge", 2, 1'b1);
        @(posedge clk);
        #1;
        check_clear("first edge", 1'b0);
        @(negedge clk);
        rst_n = '1;
        held = 8'd0;
        settle(8'hA5);

        // every code up and down
        for (int value = 0; value < 256; value++)
            apply(value[7:0]);
        for (int value = 255; value >= 0; value--)
            apply(value[7:0]);

        foreach (hard_steps[i])
            apply(hard_steps[i]);

        // power-down in every order against rst_n and clk
        apply(8'd200);
        power_down(12);
        wake_up(8'd77);
        power_down(1);
        en_pulse_while_asleep();
        wake_up(8'd255);
        en_dip_while_awake(8'd31);
        power_down(2);
        reset_during_power_down();
        wake_up(8'd1);
        power_down(1);
        wake_in_reset(8'd128);
        power_down_in_reset();
        wake_up(8'd90);

        // the count disturbed at its start and just before it ends
        power_down(1);
        wake();
        reset_pulse_during_count(8'd200, WAKE_EDGES - 1);
        reset_release();
        reset_pulse_during_count(8'd17, 1);
        power_down(3);
        wake();
        en_dip_during_count(8'd240, WAKE_EDGES - 1);
        reset_release();
        en_dip_during_count(8'd66, 2);

        // random runs, each ended by a reset and a power-down between edges
        for (int run = 0; run < RANDOM_RUNS; run++) begin
            for (int n = 0; n < RANDOM_LENGTH; n++)
                apply(8'($random(seed)));
            reset_between_edges(8'($random(seed)) | 8'h01);
            power_down(1 + draw(9));
            wake_up(8'($random(seed)) | 8'h01);
        end
        mixed_run(MIXED_LENGTH);

        $display("failures = %0d", failures);
        $display("checked_codes = %0d", $countones(compared));
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

    initial begin
        #(PERIOD * 5000);
        $display("testbench timed out");
        $finish;
    end

endmodule
