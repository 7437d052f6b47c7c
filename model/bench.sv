//------------------------------------------------------------------------------
// bench.sv  Photon list in, sampled OUT of the model out
//------------------------------------------------------------------------------
`timescale 1ns / 1fs

module bench;

    logic  rst_n  = 1'b0;
    logic  exp_on = 1'b0;
    logic  photon = 1'b0;
    real   out_release;
    real   out;
    string table_file, photon_file, sample_file, result_file;

    counter #(.TABLE("table.txt")) dut (
        .rst_n(rst_n), .exp_on(exp_on), .photon(photon),
        .out_release(out_release), .out(out)
    );

    //--- arguments -------------------------------------------------------------------
    real release_ns, exposure_ns;

    initial begin
        if (!$value$plusargs("photons=%s", photon_file)
            || !$value$plusargs("samples=%s", sample_file)
            || !$value$plusargs("result=%s", result_file)
            || !$value$plusargs("out_release=%f", out_release)
            || !$value$plusargs("release_ns=%f", release_ns)
            || !$value$plusargs("exposure_ns=%f", exposure_ns)) begin
            $display("bench: needs +photons +samples +result +out_release +release_ns +exposure_ns");
            $fatal(1);
        end
    end

    //--- controls --------------------------------------------------------------------
    initial begin
        #0.001;
        #(release_ns - $realtime) rst_n = 1'b1;
        #(exposure_ns - $realtime) exp_on = 1'b1;
    end

    //--- photons ---------------------------------------------------------------------
    initial begin : photons
        int  file;
        real at_ns;

        #0.001;
        file = $fopen(photon_file, "r");
        if (file == 0) begin
            $display("bench: cannot open %s", photon_file);
            $fatal(1);
        end
        while ($fscanf(file, "%f", at_ns) == 1) begin
            #(at_ns - $realtime) photon = 1'b1;
            #0.1 photon = 1'b0;
        end
        $fclose(file);
    end

    //--- samples ---------------------------------------------------------------------
    initial begin : samples
        int  source, result, index;
        real at_ns;

        #0.001;
        source = $fopen(sample_file, "r");
        result = $fopen(result_file, "w");
        if (source == 0 || result == 0) begin
            $display("bench: cannot open %s or %s", sample_file, result_file);
            $fatal(1);
        end
        index = 0;
        while ($fscanf(source, "%f", at_ns) == 1) begin
            #(at_ns - $realtime);
            $fdisplay(result, "%0d %.9f", index, dut.read_out());
            index = index + 1;
        end
        $fclose(source);
        $fclose(result);
        $finish;
    end

endmodule
