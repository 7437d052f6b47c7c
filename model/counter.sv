//------------------------------------------------------------------------------
// counter.sv  Real-number model of the charge-transfer counter
//------------------------------------------------------------------------------
`timescale 1ns / 1fs

module counter #(
    parameter string TABLE = "table.txt"
) (
    input  logic rst_n,
    input  logic exp_on,
    input  logic photon,
    input  real  out_release,
    output real  out
);

    //--- tables over OUT ---------------------------------------------------------
    localparam int MAX_POINTS = 64;

    real level   [MAX_POINTS];
    real step    [MAX_POINTS];
    real droop   [MAX_POINTS];
    int  points;
    real dead_ns;

    real last_photon;
    real last_update;

    // Piecewise linear between points, extended beyond the end ones
    function automatic int segment(input real v);
        int i;
        i = 0;
        while (i < points - 2 && v > level[i + 1])
            i = i + 1;
        return i;
    endfunction

    // Icarus passes no arrays to functions, so each table gives its two points
    function automatic real between(input real low, input real high, input int i, input real v);
        return low + (high - low) * (v - level[i]) / (level[i + 1] - level[i]);
    endfunction

    function automatic real step_at(input real v);
        int i;
        i = segment(v);
        return between(step[i], step[i + 1], i, v);
    endfunction

    function automatic real droop_at(input real v);
        int i;
        i = segment(v);
        return between(droop[i], droop[i + 1], i, v);
    endfunction

    //--- table file --------------------------------------------------------------
    // Lines 'out_volts step_volts droop_volts_per_second', OUT rising, and one
    // line 'dead_ns value'.
    initial begin : load
        int    file;
        int    found;
        string key;
        real   a, b, c;

        points  = 0;
        dead_ns = -1.0;
        file = $fopen(TABLE, "r");
        if (file == 0) begin
            $display("counter: cannot open %s", TABLE);
            $fatal(1);
        end
        while (!$feof(file)) begin
            found = $fscanf(file, "%s", key);
            if (found != 1)
                break;
            if (key == "dead_ns") begin
                found = $fscanf(file, "%f", dead_ns);
            end else begin
                found = $sscanf(key, "%f", a) + $fscanf(file, "%f %f", b, c);
                if (found != 3 || points == MAX_POINTS) begin
                    $display("counter: bad table line at point %0d", points);
                    $fatal(1);
                end
                level[points] = a;
                step[points]  = b;
                droop[points] = c;
                points = points + 1;
            end
        end
        $fclose(file);
        if (points < 2 || dead_ns < 0.0) begin
            $display("counter: table %s incomplete", TABLE);
            $fatal(1);
        end
        for (int i = 1; i < points; i++)
            if (level[i] <= level[i - 1]) begin
                $display("counter: table levels not rising at point %0d", i);
                $fatal(1);
            end
    end

    //--- leakage between events --------------------------------------------------
    function automatic real drooped(input real v, input real from_ns, input real to_ns);
        return v + droop_at(v) * (to_ns - from_ns) * 1.0e-9;
    endfunction

    //--- reset ---------------------------------------------------------------------
    always @(rst_n) begin
        out         = out_release;
        last_update = $realtime;
        last_photon = -1.0e9;
    end

    //--- counting ------------------------------------------------------------------
    // A photon inside the dead time of the last one is lost and restarts the
    // hold-off, so only the photon that finds the pixel armed takes a step.
    always @(posedge photon) begin
        if (rst_n && exp_on) begin
            out         = drooped(out, last_update, $realtime);
            last_update = $realtime;
            if ($realtime - last_photon >= dead_ns)
                out = out - step_at(out);
            last_photon = $realtime;
        end
    end

    //--- reading ---------------------------------------------------------------------
    function automatic real read_out();
        return drooped(out, last_update, $realtime);
    endfunction

endmodule
