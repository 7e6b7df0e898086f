module rx_bench (
    output logic        ck_dig,
    input  logic        reset,
    input  logic [7:0]  feed_d_e,
    input  logic [7:0]  feed_d_o,
    input  logic [7:0]  feed_e_e,
    input  logic [7:0]  feed_e_o,
    input  logic        det_hi,
    input  logic        det_lo,
    input  logic [3:0]  address,
    input  logic [15:0] write_data,
    input  logic        write,
    output logic [15:0] read_data,
    output logic [3:0]  ctle_code,
    output logic [14:0] ctle_therm,
    output logic [4:0]  tap_code,
    output logic [4:0]  tap2_code,
    output logic        tap2_sign,
    output logic [5:0]  dlev_code,
    output logic [3:0]  det_trim,
    output logic        det_tone,
    output logic        det_lf,
    output logic [7:0]  thr_hi,
    output logic [7:0]  thr_lo,
    output logic        cm_fast,
    output logic        pd,
    output logic        det_pd,
    output logic        wck,
    output logic [15:0] word,
    output logic        word_valid
);

    logic       d_e;
    logic       d_o;
    logic       e_e;
    logic       e_o;
    logic [7:0] data_even;
    logic [7:0] data_odd;
    logic [7:0] error_even;
    logic [7:0] error_odd;
    integer     index;
    integer     current;

    // 800 MHz clock, made here rather than by the cocotb scheduler to keep the long cases fast
    initial begin
        ck_dig = 1'b0;
        forever #625 ck_dig = !ck_dig;
    end

    // each slicer output changes half a ck_dig cycle ahead of the edge that samples it, even bits on the
    // falling edge and odd bits on the rising edge, bit 0 of every byte first. a new word is taken from
    // the feed every eight bits, starting four bits after reset so that the words fall on the
    // deserialiser's own word boundary.
    always @(negedge ck_dig) begin
        if (reset) begin
            index = 4;
        end else begin
            if (index == 0) begin
                data_even = feed_d_e;
                data_odd = feed_d_o;
                error_even = feed_e_e;
                error_odd = feed_e_o;
            end
            d_e <= data_even[index];
            e_e <= error_even[index];
            current = index;
            index = (index + 1) % 8;
        end
    end

    always @(posedge ck_dig) begin
        if (!reset) begin
            d_o <= data_odd[current];
            e_o <= error_odd[current];
        end
    end

    rx_logic receiver (
        .ck_dig(ck_dig),
        .reset(reset),
        .d_e(d_e),
        .d_o(d_o),
        .e_e(e_e),
        .e_o(e_o),
        .det_hi(det_hi),
        .det_lo(det_lo),
        .address(address),
        .write_data(write_data),
        .write(write),
        .read_data(read_data),
        .ctle_code(ctle_code),
        .ctle_therm(ctle_therm),
        .tap_code(tap_code),
        .tap2_code(tap2_code),
        .tap2_sign(tap2_sign),
        .dlev_code(dlev_code),
        .det_trim(det_trim),
        .det_tone(det_tone),
        .det_lf(det_lf),
        .thr_hi(thr_hi),
        .thr_lo(thr_lo),
        .cm_fast(cm_fast),
        .pd(pd),
        .det_pd(det_pd),
        .wck(wck),
        .word(word),
        .word_valid(word_valid)
    );

endmodule
