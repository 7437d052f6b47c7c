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

    // Quench timing, ns. A cycle's end F is the anode's 10% point; F_line is
    // the same without the small delay that a photon in the hold-off adds.
    localparam int MAX_RULE = 64;

    real dead_ns;      // avalanche to F, quench idle before it
    real restart_ns;   // an avalanche can start this long before F
    real count_ns;     // an avalanche counts from this long after F
    real rearm_x  [MAX_RULE];   // rearm(x): F_line - F_line before, x = t - F_line before
    real rearm_g  [MAX_RULE];
    real chain_p  [MAX_RULE];   // chain(x_prev, x): added to rearm(x) when the
    real chain_x  [MAX_RULE];   // cycle before started x_prev after its own
    real chain_c  [MAX_RULE];   // predecessor's F_line
    real hold_r   [MAX_RULE];   // hold(x_run, h): F - F_line after a photon h
    real hold_h   [MAX_RULE];   // before F_line, in a cycle that started x_run
    real hold_d   [MAX_RULE];   // after the F_line before it
    int  rearm_points, chain_points, hold_points;
    int  chain_columns, hold_columns;

    real line_end;     // F_line of the running cycle
    real cycle_end;    // F of the running cycle
    real run_x;        // x of the running cycle's start, 1e9 after an idle quench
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
    // Lines 'out_volts step_volts droop_volts_per_second', OUT rising; one
    // line each 'dead_ns value', 'restart_ns value' and 'count_ns value';
    // lines 'rearm_ns x g' with x rising; lines 'chain_ns x_prev x c' and
    // 'hold_ns x_run h d', each a full grid, first column slowest and both
    // columns rising.
    initial begin : load
        int    file;
        int    found;
        string key;
        real   a, b, c;

        points       = 0;
        rearm_points = 0;
        chain_points = 0;
        hold_points  = 0;
        dead_ns    = -1.0;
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
            end else if (key == "rearm_ns") begin
                found = $fscanf(file, "%f %f", a, b);
                if (found != 2 || rearm_points == MAX_RULE) begin
                    $display("counter: bad rearm line %0d", rearm_points);
                    $fatal(1);
                end
                rearm_x[rearm_points] = a;
                rearm_g[rearm_points] = b;
                rearm_points = rearm_points + 1;
            end else if (key == "chain_ns") begin
                found = $fscanf(file, "%f %f %f", a, b, c);
                if (found != 3 || chain_points == MAX_RULE) begin
                    $display("counter: bad chain line %0d", chain_points);
                    $fatal(1);
                end
                chain_p[chain_points] = a;
                chain_x[chain_points] = b;
                chain_c[chain_points] = c;
                chain_points = chain_points + 1;
            end else if (key == "hold_ns") begin
                found = $fscanf(file, "%f %f %f", a, b, c);
                if (found != 3 || hold_points == MAX_RULE) begin
                    $display("counter: bad hold line %0d", hold_points);
                    $fatal(1);
                end
                hold_r[hold_points] = a;
                hold_h[hold_points] = b;
                hold_d[hold_points] = c;
                hold_points = hold_points + 1;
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
        if (points < 2 || dead_ns < 0.0 || restart_ns < -1.0e8 || count_ns < -1.0e8
            || rearm_points < 2 || chain_points < 4 || hold_points < 4) begin
            $display("counter: table %s incomplete", TABLE);
            $fatal(1);
        end
        for (int i = 1; i < points; i++)
            if (level[i] <= level[i - 1]) begin
                $display("counter: table levels not rising at point %0d", i);
                $fatal(1);
            end
        for (int i = 1; i < rearm_points; i++)
            if (rearm_x[i] <= rearm_x[i - 1]) begin
                $display("counter: rearm x not rising at point %0d", i);
                $fatal(1);
            end
        chain_columns = columns(0);
        hold_columns  = columns(1);
    end

    //--- leakage between events --------------------------------------------------
    function automatic real drooped(input real v, input real from_ns, input real to_ns);
        return v + droop_at(v) * (to_ns - from_ns) * 1.0e-9;
    endfunction

    //--- quench rule tables ----------------------------------------------------------
    // Line R of grid WHICH (0 chain, 1 hold): row, column and value
    function automatic real grid_row(input int which, input int r);
        return which == 0 ? chain_p[r] : hold_r[r];
    endfunction

    function automatic real grid_col(input int which, input int r);
        return which == 0 ? chain_x[r] : hold_h[r];
    endfunction

    function automatic real grid_val(input int which, input int r);
        return which == 0 ? chain_c[r] : hold_d[r];
    endfunction

    // Columns of grid WHICH, checked to be a full grid with rising axes
    function automatic int columns(input int which);
        int n, k, total;
        total = which == 0 ? chain_points : hold_points;
        n = 1;
        while (n < total && grid_row(which, n) == grid_row(which, 0))
            n = n + 1;
        if (n < 2 || total % n != 0 || total / n < 2) begin
            $display("counter: grid %0d is not full", which);
            $fatal(1);
        end
        for (k = 0; k < total; k++)
            if (grid_col(which, k) != grid_col(which, k % n)
                || (k % n > 0 && grid_col(which, k) <= grid_col(which, k - 1))
                || (k % n > 0 && grid_row(which, k) != grid_row(which, k - 1))
                || (k % n == 0 && k > 0 && grid_row(which, k) <= grid_row(which, k - 1))) begin
                $display("counter: grid %0d is not full at line %0d", which, k);
                $fatal(1);
            end
        return n;
    endfunction

    // Straight lines between grid points, held at the edges
    function automatic real grid_at(input int which, input real p, input real x);
        int n, rows, i, j;
        real fp, fx, p0, p1, x0, x1, low, high;
        n    = which == 0 ? chain_columns : hold_columns;
        rows = (which == 0 ? chain_points : hold_points) / n;
        i = 0;
        while (i < rows - 2 && p > grid_row(which, (i + 1) * n))
            i = i + 1;
        j = 0;
        while (j < n - 2 && x > grid_col(which, j + 1))
            j = j + 1;
        p0 = grid_row(which, i * n);
        p1 = grid_row(which, (i + 1) * n);
        x0 = grid_col(which, j);
        x1 = grid_col(which, j + 1);
        fp = (p - p0) / (p1 - p0);
        fx = (x - x0) / (x1 - x0);
        fp = fp < 0.0 ? 0.0 : (fp > 1.0 ? 1.0 : fp);
        fx = fx < 0.0 ? 0.0 : (fx > 1.0 ? 1.0 : fx);
        low  = grid_val(which, i * n + j) + fx * (grid_val(which, i * n + j + 1) - grid_val(which, i * n + j));
        high = grid_val(which, (i + 1) * n + j)
               + fx * (grid_val(which, (i + 1) * n + j + 1) - grid_val(which, (i + 1) * n + j));
        return low + fp * (high - low);
    endfunction

    function automatic real rearm(input real x);
        int i;
        real f;
        i = 0;
        while (i < rearm_points - 2 && x > rearm_x[i + 1])
            i = i + 1;
        f = (x - rearm_x[i]) / (rearm_x[i + 1] - rearm_x[i]);
        f = f < 0.0 ? 0.0 : (f > 1.0 ? 1.0 : f);
        return rearm_g[i] + f * (rearm_g[i + 1] - rearm_g[i]);
    endfunction

    // chain(x_prev, x), zero where either start lies past its grid: there
    // the quench was idle and the cycle is the one that rearm() measures
    function automatic real chain(input real x_prev, input real x);
        if (x_prev > chain_p[chain_points - 1] || x > chain_x[chain_columns - 1])
            return 0.0;
        return grid_at(0, x_prev, x);
    endfunction

    //--- reset ---------------------------------------------------------------------
    // RST_N sets OUT alone; the quench runs on through reset.
    always @(rst_n) begin
        out         = out_release;
        last_update = $realtime;
    end

    initial begin
        line_end  = -1.0e9;
        cycle_end = -1.0e9;
        run_x     = 1.0e9;
    end

    //--- counting ------------------------------------------------------------------
    // A photon earlier than restart_ns before F, in the hold-off, starts no
    // new cycle; its avalanche lifts the anode again, so F comes hold(x_run, h)
    // after F_line, h = F_line - t. A later photon starts a new cycle. With
    // x = t - F_line, the new F_line is
    //     max(F_line + rearm(x) + chain(x_run, x), t + dead_ns)
    // while x lies in rearm's table, and t + dead_ns past it, because the
    // delay line starts again only when it has reset from the cycle before.
    // The avalanche takes a step while RST_N and EXP are high, once count_ns
    // past F; an earlier one is lost and still starts its cycle.
    always @(posedge photon) begin : avalanche
        real t, x, next;
        t = $realtime;
        if (t >= cycle_end - restart_ns) begin
            if (rst_n && exp_on) begin
                out         = drooped(out, last_update, t);
                last_update = t;
                if (t >= cycle_end + count_ns)
                    out = out - step_at(out);
            end
            x = t - line_end;
            if (x > rearm_x[rearm_points - 1]) begin
                next = t + dead_ns;
                x    = 1.0e9;
            end else begin
                next = line_end + rearm(x) + chain(run_x, x);
                if (t + dead_ns > next)
                    next = t + dead_ns;
            end
            line_end  = next;
            cycle_end = next;
            run_x     = x;
        end else begin
            cycle_end = line_end + grid_at(1, run_x, line_end - t);
        end
    end
    //--- reading ---------------------------------------------------------------------
    function automatic real read_out();
        return drooped(out, last_update, $realtime);
    endfunction

endmodule
