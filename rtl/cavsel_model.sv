// Real-number model of the CAVSEL macro (64 words x 4 bits), pin-compatible with the transistor
// macro (SPICE ports VDD VPC VSS A0..A5 D0..D3 CE PCH WLE SAE WE RET Q0..Q3; here as buses).
//
// Per access (every term is one block's supply charge times V from a
// short block run at the same corner, less that block's charge at rest over the same window):
//
//   E_read  = 16 E_local + 4 E_sel + E_row + sum_bits E_sense + E_ctl,read  + E_pins + V I_leak T
//   E_write = 16 E_local + 4 E_sel + E_row + 4 E_drive      + E_ctl,write + E_pins + V I_leak T
//   E_pins  = sum_k n_A,k E_a,k + n_D E_d                  (address and data pins that changed)
//             + r E_ce,rise + f E_ce,fall                   (CE rose before, fell after the access)
//             + b (m_mux E_sw,mux + m_pb E_sw,pb + m_seg E_sw,seg)   (back to back: select lines
//                                                           that change places)
//     n_A,k  changes of address bit k since the last access began; n_D of the D bits
//     r, f   1 if CE rose before this access (after idle), 1 if it fell after it; 0 back to back
//     b      1 for an access back to back with the last (CE high between them), else 0
//     m_mux  1 if the mux position A[1:0] changed; m_pb if A[5:4] (row predecoder B) changed;
//            m_seg if the segment A[5] changed
//   t_dev   = t_path + t_1,  a t_1 + (1 - a) t_1^2 / (2 t_wl) = C_line 120 mV / I_cell
//             (wordline at half supply to 120 mV at the SA: the cell current rises linearly from
//             a I_cell, its value with the wordline at half supply, to I_cell as the wordline rises
//             over t_wl, into the selected line's C_line; past t_wl it is I_cell; the data lines
//             follow t_path later)
//   I_leak  = 256 I_cell,off + I_periphery      (log I interpolated against temperature)
//   I_ret   = I_periphery - I_sw + I_sw,ret + I_array,ret   (log I against temperature alike)
//   E_total = the access energies, each term counted as its event happens (E_pins' at the pins'
//             changes, the rest at PCH's rise) + integral of V I dt (I_ret while RET is high,
//             else I_leak) + E_ret,entry at each rise of RET + E_ret,exit at each fall
//
//   E_local  one local line pair with its eight cells and its precharge, half-selected (16 a read)
//   E_sel    the selected column's global and data lines, less its local pair's E_local (4)
//   E_row    row decoder and one wordline with its 16 cells' gates
//   E_sense  sense amplifier and output latch of one bit, with its Q load: E_sense,rise when Q
//            rises, E_sense,fall when it falls, E_sense,hold when it keeps its value
//   E_drive  one bit's write driver and the full-swing restore of its written column, less that
//            slice's read share (4 E_local + E_sel)
//   E_ctl    input buffers, select and switch line drivers, precharge control, interlock and SAE
//            buffer, with the four slices' gate loads on their lines, in an access back to back
//            with one to the same word (nothing but PCH, WLE, SAE and WE moves)
//   E_a,k    one change of address bit k with CE low (taken 42 to 21, as the worst accesses
//            change it): its input buffer, the column-select or predecoder gates it drives and the
//            predecoder's own input inverter (control and row decoder)
//   E_d      one change of a D bit: the write driver's input (its slice), the mean of both ways
//   E_ce,rise, E_ce,fall  CE rising or falling at an address: its buffer, the selected column
//            select, segment enable and switch line pairs, row predecoder B's selected line
//   E_sw,mux, E_sw,pb, E_sw,seg  with CE high, the column select and switch lines (mux position),
//            the predecode B lines (A[5:4]) and the segment enables and switch lines (A[5]) that
//            change places, beyond E_a,k of the bit that moved them
//   T        the access, 100 ns (four 25 ns cycles)
//   E_ret,entry  one entry into retention, beyond the leakage: the footer switch's driver
//   E_ret,exit   one exit: the driver and the footer's gate, and the charge the array ground
//            returns to VSS (the cells' leakage drew it from VDD while the ground rose after entry)
//   I_periphery  decoder, drivers, slices and control at rest, and the retention switch's
//            driver with RET low (I_sw)
//   I_sw,ret the switch's driver with RET high; I_array,ret the 256 cells and their bitlines on the
//            raised array ground, at the level where their leakage meets the clamp's current
//
// Each access's energy (e_last, as the benches print it) runs from its C0 to CE's fall after it, as
// the transistor benches' windows do: its pins' changes and CE's rise before PCH falls, CE's fall
// after PCH rises.
//
// Parameters come from a file named by +params=FILE (lines "name value", written by the model
// bench from its block runs); without it the model keeps the built-in figures below, the model
// bench's parameters at tt for this design to four digits (extracted slice and cells, schematic
// row decoder, control and retention switch, gmin 1e-15 at rest). The model bench runs the model
// so, with no file, against the transistors at tt (rows model_defaults and model_defaults_write);
// at other corners give it the bench's file. +temp=T sets the temperature the leakage is taken at
// (C).
// Energies in pJ, currents in nA (leakage) or uA (cell read current), capacitance in fF, times in ns.
//
// Retention (RET high): the model holds its data and draws I_ret. RET low returns the array ground
// to VSS within t_wake, 50 ns (the wake row); an access (CE high) in retention or within
// t_wake of RET's fall is a pin error, and it reads x or leaves the written word x, as the
// transistor macro would with its array ground still raised.
//
// Pin checks, as the macro expects its pins (each an $error, counted in n_errors):
//   - wordline enable without precharge off: WLE high while PCH stays high past t_pair, or PCH
//     rising while WLE is high;
//   - two wordlines at once: A or CE changing while WLE is high;
//   - write during precharge: PCH rising while WE is high;
//   - sense during a write: SAE and WE high together;
//   - an access in retention or in the wake: CE high while RET is high, or CE rising less than
//     t_wake after RET fell;
//   - an unknown control pin (CE, PCH, WLE, SAE, WE, RET) once the model has seen its rest state.
// Reads before the bitlines have developed 120 mV (SAE rising less than t_dev after the wordline
// opens) give Q = x, as the transistor macro would give a random word.
//
// Q changes t_sense (1.0 ns) after SAE rises, not after the macro's SAE to Q (up to 2.591 ns in
// the worst read at ss, datasheet section 4): sample Q no earlier than C3's rise, as the controller
// does.
`timescale 1ns/1ps
module cavsel_model (
  inout  wire        VDD,
  inout  wire        VPC,
  inout  wire        VSS,
  input  logic [5:0] A,
  input  logic [3:0] D,
  input  logic       CE,
  input  logic       PCH,     // 1 = precharging (at rest)
  input  logic       WLE,
  input  logic       SAE,
  input  logic       WE,
  input  logic       RET,     // retention, active high: array ground raised, data held
  output logic [3:0] Q
);
  // ---- parameters (typical corner; replaced by +params=FILE) -------------------------------
  real vdd          = 1.8;     // V
  real temp         = 27.0;    // C
  real t_acc        = 100.0;   // ns, one access
  real e_local      = 0.03281; // pJ
  real e_sel        = 0.07696;
  real e_row        = 0.2233;
  real e_sense_rise = 0.2306;
  real e_sense_fall = 0.1431;
  real e_sense_hold = 0.1033;
  real e_drive      = 0.06137;
  real e_ctl_read   = 0.5148;
  real e_ctl_write  = 0.4897;
  real e_a[6]       = '{0.01222, 0.01722, 0.02222, 0.02689, 0.03367, 0.02943};  // pJ, A[k] once
  real e_d          = 0.006069; // pJ, one change of a D bit
  real e_ce_rise    = 0.2874;
  real e_ce_fall    = 0.1734;
  real e_sw_mux     = 0.3109;  // pJ, back to back: the mux position changed
  real e_sw_pb      = 0.08134; // pJ, back to back: A[5:4] changed
  real e_sw_seg     = 0.1798;  // pJ, back to back: the segment changed
  real c_line       = 32.86;   // fF, selected local + global + data line
  real i_cell       = 144.4;   // uA, cell read current into a line at VPC
  real i_cell_half  = 15.90;   // uA, the same with the wordline at half supply
  real t_wl         = 0.2800;  // ns, wordline rise from half supply to full
  real t_path       = 0.1214;  // ns, data lines' delay beyond the charge time
  real t_sense      = 1.0;     // ns, SAE's rise to Q in the model (the macro's is longer: header)
  real t_pair       = 1.0;     // ns, WLE may lead PCH's fall by this much (same clock edge)
  // leakage at rest at three temperatures: cell (one cell) and periphery (all else), nA
  real lt[3]        = '{-40.0, 27.0, 85.0};
  real lcell[3]     = '{0.001489, 0.001726, 0.01047};
  real lper[3]      = '{0.03644, 0.04360, 0.5903};
  // retention current at the same three points, nA
  real lret[3]      = '{0.04023, 0.06667, 1.552};
  // one entry into retention and one exit, pJ
  real e_ret_entry  = 0.05141;
  real e_ret_exit   = 2.853;
  real t_wake       = 50.0;    // ns, RET's fall to the array ground back at VSS (the wake row)

  int  n_errors = 0;           // pin-check and parameter-file errors, for benches
  int  n_params = 0;           // parameter lines read
  int  n_access = 0;           // accesses seen (PCH falls)
  real e_last   = 0.0;         // pJ, the last completed access, leakage over t_acc included: from
                               // its C0 to CE's fall after it (if CE falls before the next access)
  real e_dyn    = 0.0;         // pJ, its dynamic part
  real e_c0     = 0.0;         // pJ, e_last without CE's fall: C0 to C0 + t_acc
  real e_total  = 0.0;         // pJ, all energy since time 0 (dynamic at each access, leakage as
                               // time passes, retention entries and exits)
  int  n_ret    = 0;           // retention entries (RET rises)
  bit  last_write = 0;

  logic [3:0] mem [0:63];

  // ---- leakage against temperature: log-linear between the three points --------------------
  function automatic real loginterp(input real y0, input real y1, input real x0, input real x1,
                                    input real x);
    return $exp($ln(y0) + ($ln(y1) - $ln(y0)) * (x - x0) / (x1 - x0));
  endfunction

  function automatic real log3(input real y0, input real y1, input real y2, input real t);
    if (t <= lt[1]) return loginterp(y0, y1, lt[0], lt[1], t);
    return loginterp(y1, y2, lt[1], lt[2], t);
  endfunction

  function automatic real leak_at(input real t, input bit is_cell);
    if (is_cell) return log3(lcell[0], lcell[1], lcell[2], t);
    return log3(lper[0], lper[1], lper[2], t);
  endfunction

  // I_leak in nA at temperature t
  function automatic real i_leak_na(input real t);
    return 256.0 * leak_at(t, 1) + leak_at(t, 0);
  endfunction

  // I_ret in nA at temperature t
  function automatic real i_ret_na(input real t);
    return log3(lret[0], lret[1], lret[2], t);
  endfunction

  function automatic real t_dev_ns();
    real t_c, a, b;
    t_c = c_line * 0.120 / i_cell;                  // fF * V / uA = ns
    a = i_cell_half / i_cell;
    if (t_c >= t_wl * (1.0 + a) / 2.0) return t_path + t_wl + t_c - t_wl * (1.0 + a) / 2.0;
    b = (1.0 - a) / (2.0 * t_wl);                   // b t^2 + a t - t_c = 0
    return t_path + (-a + $sqrt(a * a + 4.0 * b * t_c)) / (2.0 * b);
  endfunction

  // ---- parameter file -------------------------------------------------------------------------
  task automatic load_params(input string fname);
    int fd, n;
    string key;
    real val;
    fd = $fopen(fname, "r");
    if (fd == 0) begin
      $error("cavsel_model: cannot open parameter file %s", fname);
      n_errors++;
      return;
    end
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%s %f\n", key, val);
      if (n != 2) begin
        if (!$feof(fd)) begin
          $error("cavsel_model: unreadable line in %s", fname);
          n_errors++;
        end
        break;
      end
      if (key == "vdd") vdd = val;
      else if (key == "temp") temp = val;
      else if (key == "t_acc_ns") t_acc = val;
      else if (key == "e_local_pj") e_local = val;
      else if (key == "e_sel_pj") e_sel = val;
      else if (key == "e_row_pj") e_row = val;
      else if (key == "e_sense_rise_pj") e_sense_rise = val;
      else if (key == "e_sense_fall_pj") e_sense_fall = val;
      else if (key == "e_sense_hold_pj") e_sense_hold = val;
      else if (key == "e_drive_pj") e_drive = val;
      else if (key == "e_ctl_read_pj") e_ctl_read = val;
      else if (key == "e_ctl_write_pj") e_ctl_write = val;
      else if (key == "e_a0_pj") e_a[0] = val;
      else if (key == "e_a1_pj") e_a[1] = val;
      else if (key == "e_a2_pj") e_a[2] = val;
      else if (key == "e_a3_pj") e_a[3] = val;
      else if (key == "e_a4_pj") e_a[4] = val;
      else if (key == "e_a5_pj") e_a[5] = val;
      else if (key == "e_d_pj") e_d = val;
      else if (key == "e_ce_rise_pj") e_ce_rise = val;
      else if (key == "e_ce_fall_pj") e_ce_fall = val;
      else if (key == "e_sw_mux_pj") e_sw_mux = val;
      else if (key == "e_sw_pb_pj") e_sw_pb = val;
      else if (key == "e_sw_seg_pj") e_sw_seg = val;
      else if (key == "c_line_ff") c_line = val;
      else if (key == "i_cell_ua") i_cell = val;
      else if (key == "i_cell_half_ua") i_cell_half = val;
      else if (key == "t_sense_ns") t_sense = val;
      else if (key == "t_wl_ns") t_wl = val;
      else if (key == "t_path_ns") t_path = val;
      else if (key == "leak_t0_c") lt[0] = val;
      else if (key == "leak_t1_c") lt[1] = val;
      else if (key == "leak_t2_c") lt[2] = val;
      else if (key == "i_cell_off_t0_na") lcell[0] = val;
      else if (key == "i_cell_off_t1_na") lcell[1] = val;
      else if (key == "i_cell_off_t2_na") lcell[2] = val;
      else if (key == "i_periphery_t0_na") lper[0] = val;
      else if (key == "i_periphery_t1_na") lper[1] = val;
      else if (key == "i_periphery_t2_na") lper[2] = val;
      else if (key == "i_ret_t0_na") lret[0] = val;
      else if (key == "i_ret_t1_na") lret[1] = val;
      else if (key == "i_ret_t2_na") lret[2] = val;
      else if (key == "e_ret_entry_pj") e_ret_entry = val;
      else if (key == "e_ret_exit_pj") e_ret_exit = val;
      else begin
        $error("cavsel_model: unknown parameter %s in %s", key, fname);
        n_errors++;
      end
      n_params++;
    end
    $fclose(fd);
  endtask

  string pfile;
  string mfile;
  real   temp_arg;
  initial begin
    for (int i = 0; i < 64; i++) mem[i] = 4'bx;
    if ($value$plusargs("params=%s", pfile)) load_params(pfile);
    if ($value$plusargs("mem=%s", mfile)) $readmemh(mfile, mem);
    if ($value$plusargs("temp=%f", temp_arg)) temp = temp_arg;
    Q = 4'bx;
  end

  // ---- leakage, integrated as time passes ----------------------------------------------------
  realtime t_last = 0;
  logic    ret_q = 1'b0;               // RET since t_last (x counts as not in retention)
  task automatic leak_to_now();
    e_total += vdd * (ret_q === 1'b1 ? i_ret_na(temp) : i_leak_na(temp)) * 1e-9
               * ($realtime - t_last) * 1e-9 * 1e12;
    t_last = $realtime;
  endtask

  // ---- pin state -----------------------------------------------------------------------------
  bit armed = 0;                         // rest state seen once: pin checks on
  wire rest = (CE === 1'b0) && (PCH === 1'b1) && (WLE === 1'b0) && (SAE === 1'b0) && (WE === 1'b0)
              && (RET === 1'b0);
  always @(rest) if (rest) armed = 1;

  task automatic pin_error(input string what);
    if (armed) begin
      n_errors++;
      $error("cavsel_model at %0.3f ns: %s", $realtime, what);
    end
  endtask

  wire ctl_unknown = $isunknown({CE, PCH, WLE, SAE, WE, RET});
  always @(ctl_unknown) if (ctl_unknown) pin_error("unknown control input");

  // the wordline of row A[5:2] is open while WLE is high with precharge off and CE high
  wire wl_open = (WLE === 1'b1) && (PCH === 1'b0) && (CE === 1'b1);
  realtime t_open = 0;                   // when the wordline last opened
  always @(posedge wl_open) t_open = $realtime;

  always @(posedge WLE) begin
    #(t_pair);
    if (WLE === 1'b1 && PCH !== 1'b0) pin_error("wordline enable without precharge off");
  end
  always @(A or CE) if (WLE === 1'b1) pin_error("two wordlines at once: A or CE changed with WLE high");
  always @(SAE or WE) if (SAE === 1'b1 && WE === 1'b1) pin_error("sense during a write: SAE and WE high together");

  // ---- retention: the current and the entry and exit energies; no access in it or in the wake --
  realtime t_ret_fell = -1.0e9;          // when RET last fell
  function automatic bit asleep();       // RET high, or its fall less than t_wake ago
    return (RET !== 1'b0) || ($realtime - t_ret_fell < t_wake);
  endfunction
  always @(RET) begin
    leak_to_now();                       // the time so far at the current of the state it ends
    if (RET === 1'b1 && ret_q !== 1'b1) begin
      e_total += e_ret_entry;
      n_ret++;
      if (CE === 1'b1) pin_error("retention entered with CE high");
    end
    if (RET === 1'b0 && ret_q === 1'b1) begin
      e_total += e_ret_exit;
      t_ret_fell = $realtime;
    end
    ret_q = RET;
  end
  always @(posedge CE) if (asleep())
    pin_error($sformatf("access in retention or in the wake: CE rose %0.3f ns after RET fell (RET %b)",
                        $realtime - t_ret_fell, RET));

  // ---- pin events: address and data changes, CE's rise and fall ------------------------------
  // Each is counted into e_total when it happens. The changes of A and D and CE's rise since the
  // last access began belong to the next access (the controller moves them at its C0); CE's fall
  // belongs to the access that ended before it.
  int  n_a[6] = '{0, 0, 0, 0, 0, 0};     // changes of each address bit since the last access began
  int  n_d = 0;                          // changes of D bits since then
  bit  ce_rose = 0;                      // CE rose since then
  bit  ce_fell = 1;                      // CE fell since then (an access after idle, not back to back)
  bit  fall_open = 0;                    // an access has ended and no other has begun: CE's fall is its
  logic [5:0] a_was = 6'bx;
  logic [3:0] d_was = 4'bx;
  function automatic bit known(input logic v);
    return v === 1'b0 || v === 1'b1;
  endfunction
  always @(A) begin
    for (int k = 0; k < 6; k++)
      if (known(a_was[k]) && known(A[k]) && a_was[k] !== A[k]) n_a[k]++;
    a_was = A;
  end
  always @(D) begin
    for (int b = 0; b < 4; b++)
      if (known(d_was[b]) && known(D[b]) && d_was[b] !== D[b]) n_d++;
    d_was = D;
  end
  always @(posedge CE) begin
    leak_to_now();
    e_total += e_ce_rise;
    ce_rose = 1;
  end
  always @(negedge CE) begin
    leak_to_now();
    e_total += e_ce_fall;
    ce_fell = 1;
    if (fall_open) begin
      e_dyn  += e_ce_fall;
      e_last += e_ce_fall;
      fall_open = 0;
    end
  end

  // ---- access accounting: an access is one precharge release (PCH fall) with CE high --------
  bit  acc_write = 0;
  int  acc_rises = 0, acc_falls = 0;
  real e_pins = 0.0;                     // pJ, E_pins of the access in flight, CE's fall not yet in
  always @(negedge PCH) if (CE === 1'b1) begin
    real e_moved;
    bit  b2b;
    n_access++;
    acc_write   = (WE === 1'b1);         // WE rises a half cycle before PCH falls
    acc_rises   = 0;
    acc_falls   = 0;
    // the pins that moved since the last access began: counted into e_total now, except CE's rise,
    // counted when it rose
    b2b = (n_access > 1) && !ce_fell;
    e_moved = n_d * e_d;
    for (int k = 0; k < 6; k++) e_moved += n_a[k] * e_a[k];
    if (b2b) begin
      if (n_a[0] + n_a[1] > 0) e_moved += e_sw_mux;
      if (n_a[4] + n_a[5] > 0) e_moved += e_sw_pb;
      if (n_a[5] > 0)          e_moved += e_sw_seg;
    end
    leak_to_now();
    e_total += e_moved;
    e_pins = e_moved + (ce_rose ? e_ce_rise : 0.0);
    for (int k = 0; k < 6; k++) n_a[k] = 0;
    n_d = 0;
    ce_rose = 0;
    ce_fell = 0;
    fall_open = 0;
  end
  always @(posedge WE) if (PCH === 1'b0) acc_write = 1;

  always @(posedge PCH) begin
    real e_core;
    if (WLE === 1'b1) pin_error("precharge returned with WLE high");
    if (WE === 1'b1) pin_error("write during precharge: PCH rose with WE high");
    if (n_access > 0) begin
      leak_to_now();
      if (acc_write)
        e_core = 16.0 * e_local + 4.0 * e_sel + e_row + 4.0 * e_drive + e_ctl_write;
      else
        e_core = 16.0 * e_local + 4.0 * e_sel + e_row
               + acc_rises * e_sense_rise + acc_falls * e_sense_fall
               + (4 - acc_rises - acc_falls) * e_sense_hold + e_ctl_read;
      e_total += e_core;
      e_dyn = e_core + e_pins;
      e_last = e_dyn + vdd * i_leak_na(temp) * 1e-9 * t_acc * 1e-9 * 1e12;
      e_c0 = e_last;
      last_write = acc_write;
      fall_open = 1;
    end
  end

  // ---- read: SAE samples the developed lines -------------------------------------------------
  always @(posedge SAE) begin
    logic [3:0] v;
    if (!wl_open || $isunknown(A) || asleep()) v = 4'bx;
    else if ($realtime - t_open < t_dev_ns()) v = 4'bx;     // lines not yet 120 mV apart
    else v = mem[A];
    for (int b = 0; b < 4; b++) begin
      if (v[b] === 1'b1 && Q[b] !== 1'b1) acc_rises++;
      else if (v[b] === 1'b0 && Q[b] !== 1'b0) acc_falls++;
    end
    Q <= #(t_sense) v;
  end

  // ---- write: the cell takes D while the wordline is open with WE high; stored at its close --
  always @(negedge wl_open) begin
    if (WE === 1'b1) begin
      if ($isunknown(A)) begin
        pin_error("write with an unknown address");
      end else mem[A] = asleep() ? 4'bx : D;
    end
  end
  always @(D) if (wl_open && WE === 1'b1) pin_error("D changed during a write");

  // ---- reporting -------------------------------------------------------------------------------
  function automatic real standby_na();
    return i_leak_na(temp);
  endfunction
  function automatic real retention_na();
    return i_ret_na(temp);
  endfunction
endmodule
