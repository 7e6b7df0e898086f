`timescale 1ps / 1ps

module logic_power_bench;

    localparam CTRL = 4'd0;
    localparam STATUS = 4'd1;
    localparam TIMERS = 4'd8;

    reg         ck_dig;
    reg         reset;
    reg         d_e;
    reg         d_o;
    reg         e_e;
    reg         e_o;
    reg         det_hi;
    reg         det_lo;
    reg  [3:0]  address;
    reg  [15:0] write_data;
    reg         write;
    wire [15:0] read_data;
    wire [3:0]  ctle_code;
    wire [14:0] ctle_therm;
    wire [4:0]  tap_code;
    wire [4:0]  tap2_code;
    wire        tap2_sign;
    wire [5:0]  dlev_code;
    wire [3:0]  det_trim;
    wire        det_tone;
    wire        det_lf;
    wire [7:0]  thr_hi;
    wire [7:0]  thr_lo;
    wire        cm_fast;
    wire        pd;
    wire        det_pd;
    wire        wck;
    wire [15:0] word;
    wire        word_valid;

    reg  [6:0]  data_history;
    reg  [8:0]  error_history;
    reg         data_bit;
    reg         error_bit;
    reg  [15:0] status;
    reg         training;
    reg  [4:0]  dither_history;
    integer     level;
    integer     words;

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

    initial begin
        ck_dig = 1'b0;
        forever #625 ck_dig = !ck_dig;
    end

    // PRBS7 on the data slicers, even bits ahead of the rising edge and odd bits ahead of the falling edge.
    // an error slicer is high on about half of the ones, taken from a PRBS9.
    initial begin
        data_history = 7'h7f;
        error_history = 9'h1ff;
        {d_e, d_o, e_e, e_o} = 4'b0;
    end

    always @(negedge ck_dig) begin
        data_bit = data_history[6] ^ data_history[5];
        error_bit = error_history[8] ^ error_history[4];
        data_history = {data_history[5:0], data_bit};
        error_history = {error_history[7:0], error_bit};
        d_e <= data_bit;
        e_e <= data_bit & error_bit;
    end

    always @(posedge ck_dig) begin
        data_bit = data_history[6] ^ data_history[5];
        error_bit = error_history[8] ^ error_history[4];
        data_history = {data_history[5:0], data_bit};
        error_history = {error_history[7:0], error_bit};
        d_o <= data_bit;
        e_o <= data_bit & error_bit;
    end

    // detector comparators for the training run, sampled once a word and held while det_pd is high. the tone
    // peaks at trim code 6, the low band reads 60 and the CTLE output level climbs with the code, each with -3
    // to +4 codes of dither from a PRBS5 so the comparators toggle near their thresholds.
    initial begin
        dither_history = 5'h1f;
        {det_hi, det_lo} = 2'b0;
    end

    always @(negedge wck) begin
        if (training && !det_pd) begin
            dither_history = {dither_history[3:0], dither_history[4] ^ dither_history[2]};
            if (det_tone)
                level = 120 - 10 * (det_trim > 6 ? det_trim - 6 : 6 - det_trim);
            else if (det_lf)
                level = 60;
            else
                level = 20 + 5 * ctle_code;
            level = level + dither_history[2:0] - 3;
            det_hi <= level > thr_hi;
            det_lo <= level < thr_lo;
        end
    end

    task bus(input [3:0] to, input [15:0] value, input strobe);
        begin
            @(negedge wck);
            address = to;
            write_data = value;
            write = strobe;
            @(negedge wck);
            write = 1'b0;
            @(negedge wck);
        end
    endtask

    // no precharge, and training only when asked for, so the data run goes from the wake to data with its
    // reset codes
    initial begin
        if (!$value$plusargs("words=%d", words))
            words = 512;
        training = $test$plusargs("training");
        reset = 1'b1;
        address = 4'd0;
        write_data = 16'd0;
        write = 1'b0;
        repeat (16) @(posedge ck_dig);

        // the clock gates' latches power up unknown and wck stays high in reset, so the library's flip-flop
        // models would turn the unknown gated clocks into unknown state as reset falls. one low pulse of wck in
        // reset, forced at the flop that makes it, loads every latch with its enable, as the last word clock
        // before a later reset would.
        force receiver.\deserialiser.word_clock$_DFF_P_ .Q = 1'b0;
        @(posedge ck_dig);
        release receiver.\deserialiser.word_clock$_DFF_P_ .Q;
        repeat (2) @(posedge ck_dig);
        #312 reset = 1'b0;
        bus(TIMERS, 16'he030, 1'b1);
        bus(CTRL, training ? 16'h0003 : 16'h0001, 1'b1);

        // training window from the fall of det_pd to the first data word, with STATUS on the bus throughout
        if (training) begin
            address = STATUS;
            wait (!det_pd);
            $dumpfile("logic_training.vcd");
            $dumpvars(0, receiver);
            words = 0;
            while (!word_valid) begin
                @(negedge wck);
                words = words + 1;
            end
            $display("status %h", read_data);
            $display("codes ctle %0d tap %0d dlev %0d trim %0d thresholds %0d %0d", ctle_code, tap_code, dlev_code,
                     det_trim, thr_hi, thr_lo);
            $display("words %0d", words);
            $finish;
        end

        wait (word_valid);
        repeat (64) @(negedge wck);
        bus(STATUS, 16'd0, 1'b0);
        status = read_data;
        $display("status %h", status);

        $dumpfile("logic_power.vcd");
        $dumpvars(0, receiver);
        repeat (words) @(posedge wck);
        $display("words %0d", words);
        $finish;
    end

endmodule
