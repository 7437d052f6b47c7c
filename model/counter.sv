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

    // Quench and shaper timing, ns
    real dead_ns;      // avalanche to the anode's 10% point, one cycle alone
    real recover_ns;   // earliest 10% point after the cycle before
    real restart_ns;   // an avalanche can start this long before the 10% point
    real count_ns;     // an avalanche counts from this long after the 10% point

    real last_avalanche;
    real armed_at;     // the anode's 10% point of the running cycle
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
    // line each 'dead_ns value', 'recover_ns value', 'restart_ns value' and
    // 'count_ns value'.
    initial begin : load
        int    file;
        int    found;
        string key;
        real   a, b, c;

        points     = 0;
        dead_ns    = -1.0;
        recover_ns = -1.0;
        restart_ns = -1.0e9;
        count_ns   = -1.0e9;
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
            end else if (key == "recover_ns") begin
                found = $fscanf(file, "%f", recover_ns);
            end else if (key == "restart_ns") begin
                found = $fscanf(file, "%f", restart_ns);
            end else if (key == "count_ns") begin
                found = $fscanf(file, "%f", count_ns);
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
        if (points < 2 || dead_ns < 0.0 || recover_ns < 0.0
            || restart_ns < -1.0e8 || count_ns < -1.0e8) begin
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
    // RST_N sets OUT alone; the quench runs on through reset.
    always @(rst_n) begin
        out         = out_release;
        last_update = $realtime;
    end

    initial begin
        last_avalanche = -1.0e9;
        armed_at       = -1.0e9;
    end

    //--- counting ------------------------------------------------------------------
    // A photon starts an avalanche only from restart_ns before the anode's
    // 10% point of the running cycle; before that, in the hold-off, the SPAD
    // sits near breakdown and the photon is lost without effect. Every
    // avalanche starts a new cycle, whose 10% point is dead_ns after it but
    // no earlier than recover_ns after the avalanche before. An avalanche
    // takes a step while RST_N and EXP are high, once count_ns past the
    // 10% point; an earlier one is lost and still starts its cycle.
    always @(posedge photon) begin
        if ($realtime >= armed_at - restart_ns) begin
            if (rst_n && exp_on) begin
                out         = drooped(out, last_update, $realtime);
                last_update = $realtime;
                if ($realtime >= armed_at + count_ns)
                    out = out - step_at(out);
            end
            armed_at       = ($realtime + dead_ns > last_avalanche + recover_ns)
                             ? $realtime + dead_ns : last_avalanche + recover_ns;
            last_avalanche = $realtime;
        end
    end

    //--- reading ---------------------------------------------------------------------
    function automatic real read_out();
        return drooped(out, last_update, $realtime);
    endfunction

endmodule
