`timescale 1ns/1ps

// Column model

module column_model (
    input  wire  WL0,
    input  wire  WL1,
    input  wire  WL2,
    input  wire  WL3,
    input  wire  WL4,
    input  wire  WL5,
    input  wire  WL6,
    input  wire  WL7,
    input  wire  WL8,
    input  wire  WL9,
    input  wire  WL10,
    input  wire  WL11,
    input  wire  WL12,
    input  wire  WL13,
    input  wire  WL14,
    input  wire  WL15,
    input  wire  PRE_B,
    input  wire  RSEL_B0,
    input  wire  RSEL_B1,
    input  wire  WE,
    input  wire  WSEL0,
    input  wire  WSEL1,
    input  wire  DIN,
    input  wire  SAE,
    output logic DOUT,
    input  wire  VDD,
    input  wire  VSS
);

    localparam int ROWS = 16;
    localparam int COLUMNS = 2;

    // Nodes: BL0 BLB0 BL1 BLB1, then SL SLB. Side 0 is BL or SL, side 1 BLB or SLB.
    localparam int NODES = 6;
    localparam int SENSE = 4;

    // No pending event
    localparam real NEVER = 1.0e30;

    // Two times closer than this are one instant, in ns
    localparam real SAME = 1.0e-6;

    wire [ROWS-1:0] wl = {WL15, WL14, WL13, WL12, WL11, WL10, WL9, WL8,
                          WL7, WL6, WL5, WL4, WL3, WL2, WL1, WL0};
    wire [COLUMNS-1:0] rsel_b = {RSEL_B1, RSEL_B0};
    wire [COLUMNS-1:0] wsel = {WSEL1, WSEL0};

    // Parameters
    real vdd_v;          // supply, the precharge level and the latch's reference
    real i_cell_ua;      // cell read current, bitlines at VDD
    real t_cell_ns;      // WL width at the pins less the cell's own, at full current
    real c_bl_ff;        // one bitline
    real c_sl_ff;        // one sense line before SAE, in a read that follows a read
    real c_sl_first_ff;  // the same before the first SAE after power-up
    real a_pre;          // preamp gain
    real tau_pre_ns;     // preamp time constant
    real v_pre_max_v;    // largest preamp output split, the whole tail current on one side
    real t_strobe_ns;    // SAE to latch strobe
    real t_latch0_ns;    // strobe to SO or SOB with a full-supply input
    real tau_latch_ns;   // latch regeneration time constant
    real v_os_mv;        // systematic offset, referred to the sense lines
    real t_out_rise_ns;  // SOB fall to DOUT rise
    real t_out_fall_ns;  // SO fall to DOUT fall
    real i_write_ua;     // write driver current into a precharged bitline
    real v_trip_v;       // bitline level below which a cell starts to flip
    real t_flip_ns;      // cell flip time once its bitline is below the trip level

    // State: stored bits (1 with Q high), node voltages and the preamp output split
    logic stored [0:ROWS-1][0:COLUMNS-1];
    real  volts [0:NODES-1];
    real  slope [0:NODES-1];
    logic unsure [0:NODES-1];
    real  preamp;
    logic preamp_unsure;
    real  state_at;

    // Pending events, as absolute times in ns
    real  strobe_at;
    real  decide_at;
    real  out_at;
    real  flip_at [0:ROWS-1][0:COLUMNS-1];
    logic flip_to [0:ROWS-1][0:COLUMNS-1];
    real  open_at [0:ROWS-1];
    logic cell_open [0:ROWS-1];
    logic sae_seen;
    logic decided;
    logic sae_before;
    logic [ROWS-1:0] wl_before;
    real  sae_fell_at;

    // SL - SLB as SAE rises, for a bench to read on the event
    real  sae_split_v;
    event sensed;

    // Wake-up of the event loop
    integer serial;
    integer alarm;

    function automatic int line_node(input int column, input int side);
        return 2 * column + side;
    endfunction

    // Bit that a column's bitlines write into an open cell: the lower line,
    // once it is below the trip level, pulls its node to 0. Neither, if both
    // lines are above it or level.
    function automatic logic line_bit(input int column);
        real bl, blb;
        bl = volts[line_node(column, 0)];
        blb = volts[line_node(column, 1)];
        if (bl <= v_trip_v + SAME && bl < blb - SAME)
            return 1'b0;
        if (blb <= v_trip_v + SAME && blb < bl - SAME)
            return 1'b1;
        return 1'bz;
    endfunction

    // Read a real plusarg or stop
    task automatic require(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "column_model: no +%s= plusarg", name);
    endtask

    task automatic require_positive(input string name, output real value);
        require(name, value);
        if (!(value > 0.0))
            $fatal(1, "column_model: +%s=%g must be positive", name, value);
    endtask

    // Start with DOUT and the cells unknown (x, where logic starts), because
    // neither the output latch nor the cells have a reset. The lines are known
    // only after the first precharge.
    initial begin
        require_positive("vdd_v", vdd_v);
        require_positive("i_cell_ua", i_cell_ua);
        require("t_cell_ns", t_cell_ns);
        require_positive("c_bl_ff", c_bl_ff);
        require_positive("c_sl_ff", c_sl_ff);
        require_positive("c_sl_first_ff", c_sl_first_ff);
        require_positive("a_pre", a_pre);
        require_positive("tau_pre_ns", tau_pre_ns);
        require_positive("v_pre_max_v", v_pre_max_v);
        require_positive("t_strobe_ns", t_strobe_ns);
        require("t_latch0_ns", t_latch0_ns);
        require_positive("tau_latch_ns", tau_latch_ns);
        require("v_os_mv", v_os_mv);
        require_positive("t_out_rise_ns", t_out_rise_ns);
        require_positive("t_out_fall_ns", t_out_fall_ns);
        require_positive("i_write_ua", i_write_ua);
        require_positive("v_trip_v", v_trip_v);
        require_positive("t_flip_ns", t_flip_ns);
        if (!(v_trip_v < vdd_v))
            $fatal(1, "column_model: +v_trip_v=%g is not below +vdd_v=%g", v_trip_v, vdd_v);
        if (t_cell_ns < 0.0)
            $fatal(1, "column_model: +t_cell_ns=%g is negative", t_cell_ns);

        for (int r = 0; r < ROWS; r++) begin
            for (int c = 0; c < COLUMNS; c++)
                flip_at[r][c] = NEVER;
            open_at[r] = NEVER;
            cell_open[r] = 1'b0;
        end
        sae_seen = 1'b0;
        for (int n = 0; n < NODES; n++) begin
            volts[n] = 0.0;
            slope[n] = 0.0;
            unsure[n] = 1'b1;
        end
        preamp = 0.0;
        preamp_unsure = 1'b1;
        state_at = 0.0;
        strobe_at = NEVER;
        decide_at = NEVER;
        out_at = NEVER;
        decided = 1'bx;
        sae_before = 1'b0;
        wl_before = '0;
        sae_fell_at = -NEVER;
        sae_split_v = 0.0;
        serial = 0;
        alarm = 0;

        // Run the event loop in this process, so that no pin change at time zero is missed
        forever begin
            update();
            @(alarm or wl or PRE_B or rsel_b or WE or wsel or DIN or SAE);
        end
    end

    // Set a stored bit from a bench, as the transistor benches do with .ic
    task preset(input int row, input int column, input logic value);
        stored[row][column] = value;
    endtask

    // Pull one side's sense line and the bitlines joined to it down by a set
    // step, as a bench draws charge from floating lines
    task automatic drop(input int side, input real step);
        int node;
        update();
        volts[SENSE + side] = volts[SENSE + side] - step;
        for (int c = 0; c < COLUMNS; c++)
            if (rsel_b[c] === 1'b0) begin
                node = line_node(c, side);
                volts[node] = volts[SENSE + side];
            end
        update();
    endtask

    // Preamp output after a span with its target moving at a constant rate,
    // from dV/dt = (target - V) / tau
    function automatic real lag(input real start, input real target, input real rate,
                                input real span);
        return target + rate * (span - tau_pre_ns)
               + (start - target + rate * tau_pre_ns) * $exp(-span / tau_pre_ns);
    endfunction

    // Move the lines and the preamp from state_at to a later time
    task automatic advance(input real later);
        real span, target, rate, piece, limit, bound;
        logic clipped, cut, held;
        span = later - state_at;
        if (span <= 0.0)
            return;

        // Preamp: its target is A (split + v_os), held within the largest output split
        if (sae_before === 1'b1) begin
            target = a_pre * (volts[SENSE] - volts[SENSE + 1] + v_os_mv * 1.0e-3);
            rate = a_pre * (slope[SENSE] - slope[SENSE + 1]);
            limit = v_pre_max_v;

            // Take the span in up to three pieces, cut where the target meets or leaves a limit
            for (int part = 0; part < 3 && span > 0.0; part++) begin
                piece = span;
                bound = 0.0;
                cut = 1'b0;
                clipped = 1'b1;
                held = (target >= limit && rate >= 0.0) || (target <= -limit && rate <= 0.0);
                if (held) begin
                    piece = span;
                end else if (target > limit) begin
                    piece = (target - limit) / -rate;
                    bound = limit;
                    cut = 1'b1;
                end else if (target < -limit) begin
                    piece = (-limit - target) / rate;
                    bound = -limit;
                    cut = 1'b1;
                end else begin
                    clipped = 1'b0;
                    if (rate != 0.0) begin
                        bound = rate > 0.0 ? limit : -limit;
                        piece = (bound - target) / rate;
                        cut = 1'b1;
                    end
                end
                if (piece >= span) begin
                    piece = span;
                    cut = 1'b0;
                end
                if (clipped)
                    preamp = lag(preamp, target > 0.0 ? limit : -limit, 0.0, piece);
                else
                    preamp = lag(preamp, target, rate, piece);
                target = cut ? bound : target + rate * piece;
                span = span - piece;
            end
            preamp_unsure = preamp_unsure | unsure[SENSE] | unsure[SENSE + 1];
        end

        // Lines: constant slopes, no line below VSS
        span = later - state_at;
        for (int n = 0; n < NODES; n++) begin
            volts[n] = volts[n] + slope[n] * span;
            if (volts[n] < 0.0)
                volts[n] = 0.0;
        end
        state_at = later;
    endtask

    // Earliest pending event or line crossing after state_at
    function automatic real next_event();
        real soonest, crossing;
        soonest = strobe_at;
        if (decide_at < soonest) soonest = decide_at;
        if (out_at < soonest) soonest = out_at;
        for (int r = 0; r < ROWS; r++) begin
            for (int c = 0; c < COLUMNS; c++)
                if (flip_at[r][c] < soonest) soonest = flip_at[r][c];
            if (open_at[r] < soonest) soonest = open_at[r];
        end
        for (int n = 0; n < NODES; n++) begin
            if (slope[n] < 0.0) begin
                if (volts[n] > v_trip_v + SAME) begin
                    crossing = state_at + (volts[n] - v_trip_v) / -slope[n];
                    if (crossing < soonest) soonest = crossing;
                end
                if (volts[n] > SAME) begin
                    crossing = state_at + volts[n] / -slope[n];
                    if (crossing < soonest) soonest = crossing;
                end
            end
        end
        return soonest;
    endfunction

    function automatic logic strobe_on(input real now);
        return sae_before === 1'b1 || now < sae_fell_at + t_strobe_ns;
    endfunction

    // Handle the pending events due at state_at
    task automatic fire();
        real v_in, latch_ns;
        if (strobe_at <= state_at + SAME) begin
            strobe_at = NEVER;

            // Latch: t_latch0 + tau_latch ln(v_ref / |v_in|), the sign decides
            v_in = preamp;
            if (preamp_unsure || sae_before !== 1'b1 || v_in == 0.0) begin
                decided = 1'bx;
                latch_ns = t_latch0_ns;
            end else begin
                decided = v_in > 0.0;
                latch_ns = t_latch0_ns + tau_latch_ns * $ln(vdd_v / (v_in < 0.0 ? -v_in : v_in));
            end
            if (latch_ns < 0.0)
                latch_ns = 0.0;
            decide_at = state_at + latch_ns;
        end
        if (decide_at <= state_at + SAME) begin
            decide_at = NEVER;

            // Output latch, from SOB (DOUT rises) or SO (DOUT falls)
            if (strobe_on(state_at) && decided !== DOUT) begin
                if (decided === 1'b1)
                    out_at = state_at + t_out_rise_ns;
                else if (decided === 1'b0)
                    out_at = state_at + t_out_fall_ns;
                else
                    out_at = state_at + (t_out_rise_ns > t_out_fall_ns ? t_out_rise_ns
                                                                        : t_out_fall_ns);
            end
        end
        if (out_at <= state_at + SAME) begin
            out_at = NEVER;
            DOUT = decided;
        end

        // Cells reach their read current t_cell after WL rises
        for (int r = 0; r < ROWS; r++)
            if (open_at[r] <= state_at + SAME) begin
                open_at[r] = NEVER;
                cell_open[r] = wl_before[r] === 1'b1;
            end

        // Cell flips, if the bitline is still below the trip level with WL on
        for (int r = 0; r < ROWS; r++)
            for (int c = 0; c < COLUMNS; c++)
                if (flip_at[r][c] <= state_at + SAME) begin
                    flip_at[r][c] = NEVER;
                    if (wl_before[r] === 1'b1 && line_bit(c) === flip_to[r][c])
                        stored[r][c] = flip_to[r][c];
                end
    endtask

    // Take up the pins as they are now: edges, precharge, the mux, currents, write timers
    task automatic react();
        real drain [0:NODES-1];
        logic doubt [0:NODES-1];
        logic write_sure, write_maybe, joined, joined_doubt, written;
        int node;
        real charge, capacitance, current, sense_cap;

        // SAE edges
        if (SAE === 1'b1 && sae_before !== 1'b1) begin
            sae_split_v = volts[SENSE] - volts[SENSE + 1];
            -> sensed;
            sae_seen = 1'b1;
            preamp = 0.0;
            preamp_unsure = unsure[SENSE] | unsure[SENSE + 1];
            strobe_at = state_at + t_strobe_ns;
        end
        if (SAE !== 1'b1 && sae_before === 1'b1) begin
            sae_fell_at = state_at;
            strobe_at = NEVER;
        end
        if (SAE !== 1'b1)
            preamp = 0.0;
        if (SAE !== 1'b0 && SAE !== 1'b1 && SAE !== sae_before) begin
            decided = 1'bx;
            decide_at = NEVER;
            out_at = state_at;
        end
        sae_before = SAE;

        // Word line edges: a cell draws its read current from t_cell after WL
        // rises until WL falls, which gives the charge of its own current edges
        for (int r = 0; r < ROWS; r++) begin
            if (wl[r] === 1'b1 && wl_before[r] !== 1'b1)
                open_at[r] = state_at + t_cell_ns;
            if (wl[r] !== 1'b1) begin
                open_at[r] = NEVER;
                cell_open[r] = 1'b0;
            end
        end
        wl_before = wl;

        // Precharge
        if (PRE_B === 1'b0) begin
            for (int n = 0; n < NODES; n++) begin
                volts[n] = vdd_v;
                slope[n] = 0.0;
                unsure[n] = 1'b0;
            end
            for (int r = 0; r < ROWS; r++)
                for (int c = 0; c < COLUMNS; c++)
                    flip_at[r][c] = NEVER;
            return;
        end
        if (PRE_B !== 1'b1)
            for (int n = 0; n < NODES; n++)
                unsure[n] = 1'b1;

        // Currents out of each line: cells with WL on, and the write driver
        for (int n = 0; n < NODES; n++) begin
            drain[n] = 0.0;
            doubt[n] = 1'b0;
        end
        for (int c = 0; c < COLUMNS; c++) begin
            write_sure = WE === 1'b1 && wsel[c] === 1'b1 && (DIN === 1'b0 || DIN === 1'b1);
            write_maybe = WE !== 1'b0 && wsel[c] !== 1'b0;

            // An unknown cell leaves its lines unknown, unless the write driver
            // pulls one of them, which is many times its read current
            for (int r = 0; r < ROWS; r++) begin
                if (wl[r] === 1'b0)
                    continue;
                if (wl[r] !== 1'b1 || (stored[r][c] === 1'bx && !write_sure)) begin
                    doubt[line_node(c, 0)] = 1'b1;
                    doubt[line_node(c, 1)] = 1'b1;
                end else if (stored[r][c] !== 1'bx && cell_open[r]) begin
                    node = line_node(c, stored[r][c] ? 1 : 0);
                    drain[node] = drain[node] + i_cell_ua;
                end
            end
            if (write_sure) begin
                node = line_node(c, DIN ? 1 : 0);
                drain[node] = drain[node] + i_write_ua;
            end else if (write_maybe) begin
                doubt[line_node(c, 0)] = 1'b1;
                doubt[line_node(c, 1)] = 1'b1;
            end

            // A write that may or may not happen leaves the cell unknown
            for (int r = 0; r < ROWS; r++)
                if (wl[r] !== 1'b0 && write_maybe && !(write_sure && wl[r] === 1'b1)) begin
                    stored[r][c] = 1'bx;
                    flip_at[r][c] = NEVER;
                end
        end

        // Slopes: each sense line with the bitlines that the read mux joins to it
        sense_cap = sae_seen ? c_sl_ff : c_sl_first_ff;
        for (int side = 0; side < 2; side++) begin
            charge = sense_cap * volts[SENSE + side];
            capacitance = sense_cap;
            current = drain[SENSE + side];
            joined_doubt = unsure[SENSE + side] | doubt[SENSE + side];
            for (int c = 0; c < COLUMNS; c++) begin
                node = line_node(c, side);
                joined = rsel_b[c] === 1'b0;
                if (rsel_b[c] !== 1'b0 && rsel_b[c] !== 1'b1) begin
                    unsure[node] = 1'b1;
                    unsure[SENSE + side] = 1'b1;
                    joined_doubt = 1'b1;
                end
                if (joined) begin
                    charge = charge + c_bl_ff * volts[node];
                    capacitance = capacitance + c_bl_ff;
                    current = current + drain[node];
                    joined_doubt = joined_doubt | unsure[node] | doubt[node];
                end else begin
                    // dV/dt in V/ns is the current in uA over the capacitance in fF
                    slope[node] = volts[node] > 0.0 ? -drain[node] / c_bl_ff : 0.0;
                    unsure[node] = unsure[node] | doubt[node];
                end
            end

            // Share charge on joining, then fall together
            volts[SENSE + side] = charge / capacitance;
            slope[SENSE + side] = volts[SENSE + side] > 0.0 ? -current / capacitance : 0.0;
            unsure[SENSE + side] = joined_doubt;
            for (int c = 0; c < COLUMNS; c++)
                if (rsel_b[c] === 1'b0) begin
                    node = line_node(c, side);
                    volts[node] = volts[SENSE + side];
                    slope[node] = slope[SENSE + side];
                    unsure[node] = joined_doubt;
                end
        end

        // Write timers: a cell flips t_flip after its bitline falls below the trip level
        for (int r = 0; r < ROWS; r++)
            for (int c = 0; c < COLUMNS; c++) begin
                if (wl[r] !== 1'b1) begin
                    flip_at[r][c] = NEVER;
                    continue;
                end
                if (unsure[line_node(c, 0)] || unsure[line_node(c, 1)]) begin
                    // A line of unknown level may write the cell
                    stored[r][c] = 1'bx;
                    flip_at[r][c] = NEVER;
                    continue;
                end

                // Lose the cell if both lines are below its trip level, as when
                // the cell has emptied one line before the write driver pulls the other
                if (volts[line_node(c, 0)] <= v_trip_v + SAME
                    && volts[line_node(c, 1)] <= v_trip_v + SAME) begin
                    stored[r][c] = 1'bx;
                    flip_at[r][c] = NEVER;
                    continue;
                end

                // Time a flip towards the lower line, which also writes an unknown cell
                written = line_bit(c);
                if ((written === 1'b0 || written === 1'b1) && stored[r][c] !== written) begin
                    if (flip_at[r][c] == NEVER || flip_to[r][c] !== written) begin
                        flip_at[r][c] = state_at + t_flip_ns;
                        flip_to[r][c] = written;
                    end
                end else
                    flip_at[r][c] = NEVER;
            end
    endtask

    // Run every event up to now, take up the pins, and wake for the next event
    task automatic update();
        real now, soonest, pause;
        int steps;
        now = $realtime;
        soonest = next_event();
        steps = 0;
        while (soonest <= now + SAME) begin
            advance(soonest);
            fire();
            react();
            soonest = next_event();
            steps++;
            if (steps > 1000)
                $fatal(1, "column_model: no progress past %0.4f ns", soonest);
        end
        advance(now);
        fire();
        react();
        soonest = next_event();
        if (soonest < NEVER) begin
            // Wake on the first whole picosecond at or after the event
            pause = $ceil((soonest - now) * 1000.0 - 1.0e-6) / 1000.0;
            serial = serial + 1;
            alarm <= #(pause) serial;
        end
    endtask

endmodule
