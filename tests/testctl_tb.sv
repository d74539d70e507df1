// Self-checking testbench of the test-mode controller

`timescale 1ns / 1ps

module testctl_tb;

    localparam real PERIOD = 7812.5;
    localparam int FIRST_COUNTED = 35;
    localparam int LAST_COUNTED = 290;

    typedef enum {
        ZEROS,
        ONES,
        ALTERNATE,
        OUTSIDE_ONLY,
        KNOWN,
        RANDOM
    } pattern_t;

    logic       clk = 1'b0;
    logic       bit_stream = 1'b0;
    logic       test_en = 1'b0;
    logic       rst_n;
    logic [8:0] count;
    logic       done;

    int         passed = 0;
    int         failed = 0;
    int         edges = 0;
    pattern_t   pattern = ZEROS;
    logic       random_bits [0:511];
    logic [15:0] lfsr = 16'hace1;

    testctl dut (
        .clk(clk),
        .bit_stream(bit_stream),
        .test_en(test_en),
        .rst_n(rst_n),
        .count(count),
        .done(done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Edge n is the nth rising edge of clk after test_en rose. test_en is seen
    // through two flops, so the counted window is edges 35 to 290.
    function automatic logic pattern_bit(pattern_t kind, int n);
        case (kind)
            ZEROS:        return 1'b0;
            ONES:         return 1'b1;
            ALTERNATE:    return n[0];
            OUTSIDE_ONLY: return n < FIRST_COUNTED || n > LAST_COUNTED;
            KNOWN:        return n == FIRST_COUNTED || n == LAST_COUNTED || (n >= 100 && n < 200);
            RANDOM:       return random_bits[n % 512];
            default:      return 1'bx;
        endcase
    endfunction

    function automatic int expected_count(pattern_t kind);
        int total = 0;
        for (int n = FIRST_COUNTED; n <= LAST_COUNTED; n++) begin
            total += pattern_bit(kind, n);
        end
        return total;
    endfunction

    // bit changes after clk falls, as the modulator's does
    always @(negedge clk) begin
        bit_stream <= pattern_bit(pattern, edges + 1);
    end

    always @(posedge clk) begin
        edges <= edges + 1;
    end

    // outputs known at every edge out of reset
    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1 && ^{count, done} === 1'bx) begin
            check(0, $sformatf("unknown output count=%b done=%b at %0t", count, done, $time));
        end
    end

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
            $display("ok   %s", name);
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    task automatic wait_edges(input int number);
        repeat (number) @(posedge clk);
        #1;
    endtask

    // raises test_en between edges and waits until just after edge n
    task automatic start(input pattern_t kind);
        @(negedge clk);
        #(PERIOD / 4);
        pattern = kind;
        edges = 0;
        test_en = 1'b1;
    endtask

    task automatic until_edge(input int n);
        while (edges < n) begin
            @(posedge clk);
            #1;
        end
    endtask

    task automatic stop();
        @(negedge clk);
        #(PERIOD / 4);
        test_en = 1'b0;
        wait_edges(2);
        check(done === 1'b1, "done held two edges after test_en fell");
        wait_edges(1);
        check(done === 1'b0, "done cleared on the third edge after test_en fell");
        wait_edges(2);
    endtask

    task automatic measure(input pattern_t kind);
        int expected;
        expected = expected_count(kind);
        start(kind);

        until_edge(LAST_COUNTED - 1);
        check(done === 1'b0, $sformatf("%s: done low at edge %0d", kind.name(), LAST_COUNTED - 1));
        until_edge(LAST_COUNTED);
        check(done === 1'b1, $sformatf("%s: done high at edge %0d", kind.name(), LAST_COUNTED));
        check(count === 9'(expected),
              $sformatf("%s: count %0d, expected %0d", kind.name(), count, expected));

        // held while test_en stays high, whatever the bit does
        pattern = ONES;
        wait_edges(40);
        check(done === 1'b1 && count === 9'(expected), $sformatf("%s: result held", kind.name()));
        stop();
    endtask

    initial begin
        foreach (random_bits[i]) begin
            random_bits[i] = lfsr[0];
            lfsr = {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
        end

        // reset with unknown inputs
        bit_stream = 1'bx;
        test_en = 1'bx;
        #10;
        rst_n = 1'b0;
        #100;
        check(^{count, done} !== 1'bx, "outputs known in reset before any clock edge");
        check(count === 9'd0 && done === 1'b0, "reset clears count and done");
        wait_edges(3);
        check(count === 9'd0 && done === 1'b0, "outputs stay clear in reset while clocked");
        test_en = 1'b0;
        bit_stream = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        wait_edges(4);
        check(^{count, done} !== 1'bx && done === 1'b0, "outputs known and idle after reset");

        // known patterns
        measure(ZEROS);
        measure(ONES);
        measure(ALTERNATE);
        measure(OUTSIDE_ONLY);
        measure(KNOWN);
        check(expected_count(RANDOM) != 128, "random pattern count differs from half");
        measure(RANDOM);

        // test_en dropped inside the window, then a fresh measurement
        start(ONES);
        until_edge(150);
        test_en = 1'b0;
        wait_edges(300);
        check(done === 1'b0, "no done after test_en fell inside the window");
        measure(ALTERNATE);

        // rst_n asserted while done is high
        start(ONES);
        until_edge(LAST_COUNTED + 5);
        check(done === 1'b1 && count === 9'd256, "done before reset");
        #(PERIOD / 3);
        rst_n = 1'b0;
        #1;
        check(count === 9'd0 && done === 1'b0, "rst_n clears count and done at once");
        @(negedge clk);
        #(PERIOD / 4);
        edges = 0;
        rst_n = 1'b1;
        until_edge(LAST_COUNTED - 1);
        check(done === 1'b0, "restart after reset: done low one edge early");
        until_edge(LAST_COUNTED);
        check(done === 1'b1 && count === 9'd256, "restart after reset: count 256 on time");
        stop();

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // a stuck bench must not hang the check
    initial begin
        #(PERIOD * 5000);
        $display("FAIL bench timed out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
