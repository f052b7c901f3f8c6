// apptj sinc2 decimator

module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bs,
    output logic [25:0] data,
    output logic        valid
);

    localparam int STAGE = 6400;
    localparam int WIDTH = 26;

    // synchronise the release of reset
    logic [1:0] release_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            release_sync <= '0;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign run_n = release_sync[1];

    // delay the bitstream as far as the release, so that the first bit
    // sampled after rst_n rises is the first bit counted
    logic [1:0] bits;

    always_ff @(posedge clk)
        bits <= {bits[0], bs};

    // stage position
    logic [12:0] count;
    logic        second;
    logic        dump;

    assign dump = count == 13'(STAGE - 1);

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            count  <= '0;
            second <= 1'b0;
        end else if (dump) begin
            count  <= '0;
            second <= ~second;
        end else begin
            count <= count + 1'b1;
        end

    // integrators, in modulo-2^26 arithmetic
    logic [WIDTH-1:0] integral1, integral2, integral2_next;

    assign integral2_next = integral2 + integral1;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            integral1 <= '0;
            integral2 <= '0;
        end else begin
            integral1 <= integral1 + WIDTH'(bits[1]);
            integral2 <= integral2_next;
        end

    // combs at the end of each stage
    // They read integral2_next, which holds every bit up to the one before
    // the dump, so the last bit of a conversion gets weight 0, as in the model.
    logic [WIDTH-1:0] last_integral, last_stage, stage_sum, word;

    assign stage_sum = integral2_next - last_integral;
    assign word      = stage_sum - last_stage;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            last_integral <= '0;
            last_stage    <= '0;
            data          <= '0;
            valid         <= 1'b0;
        end else begin
            valid <= dump && second;
            if (dump) begin
                last_integral <= integral2_next;
                last_stage    <= stage_sum;
                if (second)
                    data <= word;
            end
        end

endmodule
