// apptj decimator testbench

`timescale 1ns / 1ps

module decimator_tb;

    localparam realtime PERIOD = 3125ns;
    localparam realtime BS_DELAY = 60ns;    // inside the range of BSL after the rising edge (datasheet, Conversion)
    localparam int MAX_BITS = 1 << 17;
    localparam int MAX_WORDS = 64;
    localparam int TRAILING = 16;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        bs = 1'b0;
    logic [25:0] data;
    logic        valid;

    decimator dut (.clk, .rst_n, .bs, .data, .valid);

    always #(PERIOD / 2) clk = ~clk;

    logic        bits [MAX_BITS];
    logic [25:0] expected [MAX_WORDS];
    string       bits_file, words_file;
    int          bit_count, word_count;
    int          reset_at = 0;
    int          reset_cycles = 0;

    int          failures = 0;
    int          unknown_outputs = 0;
    int          words_seen = 0;
    bit          watching = 1'b0;
    logic [25:0] held = '0;

    // release reset in the low phase, with the first bit already on bs,
    // then give one bit a clock up to the edge that samples the last
    task automatic release_and_feed(input int first, input int last);
        @(negedge clk);
        #(PERIOD / 8);
        bs = bits[first];
        rst_n = 1'b1;
        for (int i = first + 1; i < last; i++) begin
            @(posedge clk);
            #(BS_DELAY);
            bs = bits[i];
        end
        @(posedge clk);
    endtask

    // read the stimulus
    initial begin
        if (!$value$plusargs("bits=%s", bits_file) || !$value$plusargs("bit_count=%d", bit_count) ||
            !$value$plusargs("words=%s", words_file) || !$value$plusargs("word_count=%d", word_count))
            $fatal(1, "testbench: +bits, +bit_count, +words and +word_count are all needed");
        void'($value$plusargs("reset_at=%d", reset_at));
        void'($value$plusargs("reset_cycles=%d", reset_cycles));
        if (bit_count < 1 || bit_count > MAX_BITS || word_count < 0 || word_count > MAX_WORDS)
            $fatal(1, "testbench: %0d bits and %0d words do not fit", bit_count, word_count);
        if (reset_at < 0 || reset_at >= bit_count || (reset_at > 0 && reset_cycles < 1))
            $fatal(1, "testbench: reset at bit %0d for %0d cycles is outside the stream", reset_at, reset_cycles);

        $readmemb(bits_file, bits, 0, bit_count - 1);
        if (word_count > 0)
            $readmemh(words_file, expected, 0, word_count - 1);
        for (int i = 0; i < bit_count; i++)
            if ($isunknown(bits[i]))
                $fatal(1, "testbench: bit %0d of %s is not 0 or 1", i, bits_file);
        for (int i = 0; i < word_count; i++)
            if ($isunknown(expected[i]))
                $fatal(1, "testbench: word %0d of %s is not a number", i, words_file);
    end

    // drive reset and the bitstream
    initial begin
        #1ns;
        rst_n = 1'b0;
        watching = 1'b1;
        repeat (4) @(posedge clk);

        if (reset_at > 0) begin
            release_and_feed(0, reset_at);

            // assert reset asynchronously mid-cycle and drive ones that must not count
            #(PERIOD / 4);
            rst_n = 1'b0;
            bs = 1'b1;
            repeat (reset_cycles) @(posedge clk);
            release_and_feed(reset_at, bit_count);
        end else begin
            release_and_feed(0, bit_count);
        end

        // let the last word out
        bs = 1'b0;
        repeat (TRAILING) @(posedge clk);
        #(PERIOD / 4);

        if (words_seen < word_count) begin
            $display("testbench: %0d of %0d words missing", word_count - words_seen, word_count);
            failures += word_count - words_seen;
        end
        $display("words = %0d", words_seen);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("testbench: done");
        $finish;
    end

    // check for X and Z shortly after every clock edge
    always @(clk)
        if (watching) begin
            #1ns;
            // Icarus 13 gave $isunknown({data, valid}) as 1 on known values, so test each alone
            if ($isunknown(data) || $isunknown(valid)) begin
                unknown_outputs++;
                if (unknown_outputs <= 10)
                    $display("testbench: unknown output at %0d ns: data %h, valid %b", $time, data, valid);
            end
        end

    // compare each word, and hold data between words
    always @(posedge clk)
        if (watching) begin
            #1ns;
            if (rst_n !== 1'b1) begin
                if (valid !== 1'b0) begin
                    failures++;
                    $display("testbench: valid high in reset at %0d ns", $time);
                end
                held = data;
            end else if (valid === 1'b1) begin
                if (words_seen >= word_count) begin
                    failures++;
                    $display("testbench: extra word %0d (%0d) at %0d ns", words_seen, data, $time);
                end else if (data !== expected[words_seen]) begin
                    failures++;
                    $display("testbench: word %0d is %0d against %0d", words_seen, data, expected[words_seen]);
                end
                words_seen++;
                held = data;
            end else if (data !== held) begin
                failures++;
                $display("testbench: data moved without valid at %0d ns", $time);
                held = data;
            end
        end

endmodule
