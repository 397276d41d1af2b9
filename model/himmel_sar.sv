// Himmel-SAR real-number model
`timescale 1ns / 1fs

package himmel_sar_model;

    localparam int BITS = 9;
    localparam int TABLE_LENGTH = 64;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam int P = 0;
    localparam int N = 1;

    // Tables against a side's voltage
    localparam int PARASITIC = 0;
    localparam int TAU = 1;
    localparam int PEDESTAL = 2;
    localparam int DROOP = 3;
    localparam int TABLES = 4;

    real vdd;
    real temp_c;
    real vref;
    real vcm;
    real c_bit [0:1][0:BITS-1];
    real bit_sum [0:1];
    real table_v [0:TABLES-1][0:TABLE_LENGTH-1];
    real table_y [0:TABLES-1][0:1][0:TABLE_LENGTH-1];
    int  table_length [0:TABLES-1];
    real parasitic_charge [0:1][0:TABLE_LENGTH-1];
    real offset_sum;
    real offset_difference;
    real loop_factor;
    real correction_limit;
    bit  correction_clamped;
    real noise_rms;
    int  noise_seed;
    real noise_scale;
    bit  loaded;

    // Parameter file names
    localparam int SCALARS = 9;
    localparam int TABLE_NAMES = 3 * TABLES;
    localparam int NAMES = SCALARS + 2 + TABLE_NAMES;

    function automatic string parameter_name(int index);
        string scalars [0:SCALARS-1];
        string tables [0:TABLES-1];
        string columns [0:2];
        scalars = '{"vdd", "temp_c", "vref", "vcm", "offset_sum_v", "offset_difference_v", "loop_factor",
                    "noise_rms_v", "correction_limit_v"};
        tables = '{"c_parasitic_f", "tau_s", "pedestal_v", "droop_v_per_s"};
        columns = '{"v", "p", "n"};
        if (index < SCALARS)
            return scalars[index];
        if (index == SCALARS)
            return "c_bit_f.p";
        if (index == SCALARS + 1)
            return "c_bit_f.n";
        index = index - SCALARS - 2;
        return {tables[index / 3], ".", columns[index % 3]};
    endfunction

    // Read the parameter file that model/run.py writes
    // Each line is a name, a count and that many numbers, and the file ends with "end 0".
    task automatic load(input string path);
        int  file;
        int  count;
        int  index;
        int  found;
        int  table_index;
        int  column;
        bit  seen [0:NAMES-1];
        real values [0:TABLE_LENGTH-1];
        string name;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open parameter file %s", path);
        foreach (seen[index])
            seen[index] = 1'b0;
        correction_clamped = 1'b0;

        forever begin
            if ($fscanf(file, "%s %d", name, count) != 2)
                $fatal(1, "model: garbled or truncated parameter file %s", path);
            if (name == "end")
                break;
            if (count < 1 || count > TABLE_LENGTH)
                $fatal(1, "model: parameter %s has %0d values", name, count);
            for (int value = 0; value < count; value++)
                if ($fscanf(file, "%g", values[value]) != 1)
                    $fatal(1, "model: parameter %s: value %0d is missing or not a number", name, value);

            found = -1;
            for (index = 0; index < NAMES; index++)
                if (name == parameter_name(index))
                    found = index;
            if (found < 0)
                $fatal(1, "model: unknown parameter %s", name);
            if (seen[found])
                $fatal(1, "model: parameter %s given twice", name);
            seen[found] = 1'b1;

            // Store scalars, bit weights and table columns
            if (found < SCALARS) begin
                if (count != 1)
                    $fatal(1, "model: parameter %s needs one value", name);
                case (found)
                    0: vdd = values[0];
                    1: temp_c = values[0];
                    2: vref = values[0];
                    3: vcm = values[0];
                    4: offset_sum = values[0];
                    5: offset_difference = values[0];
                    6: loop_factor = values[0];
                    7: noise_rms = values[0];
                    8: begin
                        correction_limit = values[0];
                        correction_clamped = 1'b1;
                    end
                endcase
            end else if (found < SCALARS + 2) begin
                if (count != BITS)
                    $fatal(1, "model: parameter %s needs %0d values", name, BITS);
                for (int bit_index = 0; bit_index < BITS; bit_index++)
                    c_bit[found - SCALARS][bit_index] = values[bit_index];
            end else begin
                table_index = (found - SCALARS - 2) / 3;
                column = (found - SCALARS - 2) % 3;
                if (column == 0)
                    table_length[table_index] = count;
                else if (!seen[found - column] || count != table_length[table_index])
                    $fatal(1, "model: parameter %s needs the length of its voltage column", name);
                for (int point = 0; point < count; point++)
                    if (column == 0)
                        table_v[table_index][point] = values[point];
                    else
                        table_y[table_index][column - 1][point] = values[point];
            end
        end
        $fclose(file);

        // Check that every required value came
        for (index = 0; index < NAMES; index++)
            if (!seen[index] && parameter_name(index) != "correction_limit_v")
                $fatal(1, "model: parameter %s is missing from %s", parameter_name(index), path);
        for (table_index = 0; table_index < TABLES; table_index++)
            for (int point = 1; point < table_length[table_index]; point++)
                if (table_v[table_index][point] <= table_v[table_index][point - 1])
                    $fatal(1, "model: voltage grid of %s does not rise", parameter_name(SCALARS + 2 + 3 * table_index));
        if (correction_clamped && correction_limit <= 0.0)
            $fatal(1, "model: correction_limit_v must be positive");

        // Sum the bits and integrate the parasitic capacitance at each grid point
        for (int side = P; side <= N; side++) begin
            bit_sum[side] = 0.0;
            for (int bit_index = 0; bit_index < BITS; bit_index++)
                bit_sum[side] += c_bit[side][bit_index];
            parasitic_charge[side][0] = 0.0;
            for (int point = 1; point < table_length[PARASITIC]; point++)
                parasitic_charge[side][point] = parasitic_charge[side][point - 1]
                    + 0.5 * (table_y[PARASITIC][side][point] + table_y[PARASITIC][side][point - 1])
                    * (table_v[PARASITIC][point] - table_v[PARASITIC][point - 1]);
        end
        loaded = 1'b1;
    endtask

    // Take the parameter file, the noise seed and the noise switch from the command line
    // +noise=0 silences the comparator and kT/C alike, for benches that check codes exactly.
    task automatic load_from_plusargs();
        string path;
        int noise;
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "model: no +parameters=FILE given");
        if (!$value$plusargs("seed=%d", noise_seed))
            $fatal(1, "model: no +seed=N given");
        if (!$value$plusargs("noise=%d", noise) || (noise != 0 && noise != 1))
            $fatal(1, "model: no +noise=0|1 given");
        noise_scale = noise;
        load(path);
    endtask

    // Interpolate a table linearly, holding its end values outside the grid
    function automatic real table_value(int table_index, int side, real v);
        int last;
        real share;
        last = table_length[table_index] - 1;
        if (v <= table_v[table_index][0])
            return table_y[table_index][side][0];
        if (v >= table_v[table_index][last])
            return table_y[table_index][side][last];
        for (int point = 1; point <= last; point++)
            if (v < table_v[table_index][point]) begin
                share = (v - table_v[table_index][point - 1])
                    / (table_v[table_index][point] - table_v[table_index][point - 1]);
                return table_y[table_index][side][point - 1]
                    + share * (table_y[table_index][side][point] - table_y[table_index][side][point - 1]);
            end
        return table_y[table_index][side][last];
    endfunction

    // Charge on the parasitic capacitance from the first grid voltage up to v
    function automatic real parasitic_integral(int side, real v);
        int last;
        real start;
        real width;
        real slope;
        last = table_length[PARASITIC] - 1;
        start = table_v[PARASITIC][0];
        if (v <= start)
            return table_y[PARASITIC][side][0] * (v - start);
        if (v >= table_v[PARASITIC][last])
            return parasitic_charge[side][last] + table_y[PARASITIC][side][last] * (v - table_v[PARASITIC][last]);
        for (int point = 1; point <= last; point++)
            if (v < table_v[PARASITIC][point]) begin
                width = v - table_v[PARASITIC][point - 1];
                slope = (table_y[PARASITIC][side][point] - table_y[PARASITIC][side][point - 1])
                    / (table_v[PARASITIC][point] - table_v[PARASITIC][point - 1]);
                return parasitic_charge[side][point - 1] + table_y[PARASITIC][side][point - 1] * width
                    + 0.5 * slope * width * width;
            end
        return parasitic_charge[side][last];
    endfunction

    function automatic real bit_total(int side);
        return bit_sum[side];
    endfunction

    // Solve one top plate by charge conservation against its held voltage
    // Bottom plates sit at vcm while the side samples; up takes a plate to vref, dn to ground.
    function automatic real top_plate(int side, real held, logic [BITS-1:0] up, logic [BITS-1:0] dn);
        real bits;
        real charge;
        real bottom_charge;
        real v;
        real step;
        real low;
        real high;
        real error;
        bits = bit_total(side);
        charge = bits * (held - vcm) + parasitic_integral(side, held);
        bottom_charge = 0.0;
        for (int bit_index = 0; bit_index < BITS; bit_index++) begin
            if (up[bit_index] && dn[bit_index])
                $fatal(1, "model: bit %0d of side %0d is switched up and down at once", bit_index, side);
            bottom_charge += c_bit[side][bit_index] * (up[bit_index] ? vref : dn[bit_index] ? 0.0 : vcm);
        end

        // Newton steps from the small-signal estimate, inside a bracket that the monotonic charge guarantees
        low = held - 2.0 * vref - 1.0;
        high = held + 2.0 * vref + 1.0;
        v = held + (bottom_charge - bits * vcm) / (bits + table_value(PARASITIC, side, held));
        for (int iteration = 0; iteration < 100; iteration++) begin
            error = bits * v - bottom_charge + parasitic_integral(side, v) - charge;
            if (error > 0.0)
                high = v;
            else
                low = v;
            step = error / (bits + table_value(PARASITIC, side, v));
            if (step < 1e-13 && step > -1e-13)
                return v - step;
            v = v - step;
            if (v <= low || v >= high)
                v = 0.5 * (low + high);
        end
        $fatal(1, "model: top plate of side %0d did not converge", side);
        return v;
    endfunction

    // Decide as the chopped comparator does, with its integrator state x
    function automatic logic decide(real residue, int chopper, real x, real noise);
        return residue + offset_sum + chopper * (offset_difference + x) + noise > 0.0;
    endfunction

    // Spread one run seed into independent streams
    function automatic int stream_seed(int stream);
        int value;
        value = noise_seed * 1103515245 + stream * 362437 + 12345;
        value = value ^ (value >>> 13);
        value = value * 69069 + 1;
        return value;
    endfunction

    // Convert a held sample with the comparator and CDAC equations alone
    // Decision k falls half a period after sampling plus k periods, where the droop is taken.
    function automatic int quantise(real held_p, real held_n, real droop_p, real droop_n, real period_s,
                                    int chopper, real x);
        logic [BITS-1:0] up;
        logic [BITS-1:0] dn;
        logic decision;
        real elapsed;
        real residue;
        up = '0;
        dn = '0;
        for (int step = 0; step <= BITS; step++) begin
            elapsed = (step + 0.5) * period_s;
            residue = top_plate(P, held_p + droop_p * elapsed, up, dn)
                - top_plate(N, held_n + droop_n * elapsed, dn, up);
            decision = decide(residue, chopper, x, 0.0);
            if (step < BITS) begin
                up[BITS - 1 - step] = !decision;
                dn[BITS - 1 - step] = decision;
            end
        end
        return {dn, decision};
    endfunction

endpackage


// Sampler of one side, held at the falling edge of smp
module sampler #(parameter int SIDE = 0) (
    input  logic smp,
    input  real  vin,
    input  real  slope,
    output real  held,
    output real  droop_rate,
    output real  sampled_at
);
    import himmel_sar_model::*;

    int  seed;
    bit  seeded = 1'b0;
    logic tracking = 1'b0;
    real tracked;
    real top_capacitance;

    initial begin
        held = 0.0;
        droop_rate = 0.0;
        sampled_at = 0.0;
    end

    // Hold on a falling edge from high only, not on the first value after power-up
    always @(smp) begin
        if (smp === 1'b0 && tracking === 1'b1) begin
            if (!seeded) begin
                seed = stream_seed(2 + SIDE);
                seeded = 1'b1;
            end

            // Track, step and add kT/C noise
            tracked = vin - table_value(TAU, SIDE, vin) * slope + table_value(PEDESTAL, SIDE, vin);
            top_capacitance = bit_total(SIDE) + table_value(PARASITIC, SIDE, tracked);
            held = tracked + noise_scale * $sqrt(BOLTZMANN * (temp_c + 273.15) / top_capacitance)
                * $dist_normal(seed, 0, 1000000) * 1.0e-6;
            droop_rate = table_value(DROOP, SIDE, vin);
            sampled_at = $realtime * 1.0e-9;
        end
        tracking = smp;
    end
endmodule


// Capacitor DAC of one side, solved at each latch edge, where the comparator reads it
module cdac #(parameter int SIDE = 0) (
    input  logic [8:0] up,
    input  logic [8:0] dn,
    input  logic       latclk,
    input  real        held,
    input  real        droop_rate,
    input  real        sampled_at,
    output real        top
);
    import himmel_sar_model::*;

    initial top = 0.0;

    always @(posedge latclk)
            top = top_plate(SIDE, held + droop_rate * ($realtime * 1.0e-9 - sampled_at), up, dn);
endmodule


// Chopped comparator with its offsets, answering latclk with dec and then valid
module comparator (
    input  logic latclk,
    input  logic chop,
    input  real  top_p,
    input  real  top_n,
    input  real  x,
    output logic dec,
    output logic valid
);
    import himmel_sar_model::*;

    localparam real DECISION_NS = 2.0;
    localparam real VALID_NS = 4.0;
    localparam real RELEASE_NS = 1.0;

    int  seed;
    bit  seeded = 1'b0;
    real residue;

    initial begin
        dec = 1'b0;
        valid = 1'b0;
    end

    // Decide on the residue that the CDAC refreshed at the latch edge
    // Reading it after the decision time keeps the refresh at the same edge ahead of the read.
    always @(posedge latclk) begin
        if (!seeded) begin
            seed = stream_seed(1);
            seeded = 1'b1;
        end
        #(DECISION_NS);
        residue = top_p - top_n;
        if (latclk)
            dec = decide(residue, chop ? 1 : -1, x, noise_scale * noise_rms * $dist_normal(seed, 0, 1000000) * 1.0e-6);
        #(VALID_NS - DECISION_NS);
        if (latclk)
            valid = 1'b1;
    end

    always @(negedge latclk)
        #(RELEASE_NS) valid = 1'b0;
endmodule


// Offset integrator, demodulated by the chopper state, one step a null window
module dcia (
    input  logic win,
    input  logic chop,
    input  logic dcia_rst_n,
    output real  x
);
    import himmel_sar_model::*;

    initial x = 0.0;

    always @(negedge win or negedge dcia_rst_n)
        if (!dcia_rst_n) begin
            x = 0.0;
        end else if (!win) begin
            x = x - loop_factor * ((chop ? offset_sum : -offset_sum) + offset_difference + x);
            if (correction_clamped && x > correction_limit)
                x = correction_limit;
            if (correction_clamped && x < -correction_limit)
                x = -correction_limit;
        end
endmodule


// Converter: sampler, CDAC, comparator and DCIA around the RTL's own control
// The inputs carry their slopes as well, because the sampler's tracking term needs dv/dt.
module himmel_sar (
    input  real        inp,
    input  real        inn,
    input  real        inp_slope,
    input  real        inn_slope,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dcia_rst_n,
    output logic [9:0] data,
    output logic       data_valid,
    output logic       chop_state
);
    import himmel_sar_model::*;

    logic smp, smpb, zero, zerob, chop, chopb, prst, prstb, win, winb, latclk;
    logic dec, valid;
    logic [8:0] up, dn;
    real held_p, held_n, droop_p, droop_n, sampled_p, sampled_n;
    real top_p, top_n;
    real x;

    initial load_from_plusargs();

    sar_ctrl control (
        .clk, .rst_n, .dec, .valid, .smp, .smpb, .zero, .zerob, .chop, .chopb, .prst, .prstb,
        .win, .winb, .latclk, .up, .dn, .data, .data_valid, .chop_state
    );

    sampler #(.SIDE(P)) sampler_p (.smp, .vin(inp), .slope(inp_slope), .held(held_p), .droop_rate(droop_p),
                                   .sampled_at(sampled_p));
    sampler #(.SIDE(N)) sampler_n (.smp, .vin(inn), .slope(inn_slope), .held(held_n), .droop_rate(droop_n),
                                   .sampled_at(sampled_n));

    // The n side moves opposite to the p side, so its up and down controls are swapped
    cdac #(.SIDE(P)) cdac_p (.up(up), .dn(dn), .latclk, .held(held_p), .droop_rate(droop_p),
                             .sampled_at(sampled_p), .top(top_p));
    cdac #(.SIDE(N)) cdac_n (.up(dn), .dn(up), .latclk, .held(held_n), .droop_rate(droop_n),
                             .sampled_at(sampled_n), .top(top_n));

    comparator comparator (.latclk, .chop, .top_p, .top_n, .x, .dec, .valid);

    dcia dcia (.win, .chop, .dcia_rst_n, .x);
endmodule
