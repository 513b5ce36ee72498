// Logic of the receive slice: CDR path, start-up sequencer, offset
// calibration, lock detector, PRBS7 checker with its loopback generator, the
// eye scan and the register file. Everything runs on the core clock, CLK200
// divided by two, which is also the register bus clock. Trims come from the
// calibration unless forced, the eye scan offsets both data trims, and CAL is
// asserted by the sequencer alone. CAL and the trims leave from registers.
module kudra_logic (
  input  logic        clk200,
  input  logic        rst_n,

  // kudra_afe
  input  logic [9:0]  data_in,
  input  logic [9:0]  edge_in,
  output logic        cal,
  output logic [1:0]  pid_pol,
  output logic [15:0] pid_wt,
  output logic [1:0]  pie_pol,
  output logic [15:0] pie_wt,
  output logic [6:0]  trim_d0,
  output logic [6:0]  trim_e0,
  output logic [6:0]  trim_d1,
  output logic [6:0]  trim_e1,

  // register bus on clk_core
  output logic        clk_core,
  input  logic [7:0]  reg_address,
  input  logic [31:0] reg_write_data,
  input  logic        reg_write,
  input  logic        reg_read,
  output logic [31:0] reg_read_data,
  output logic        reg_error
);

  // registers
  logic        enable, restart, force_codes, force_trims, prbs_loopback, inject_error, prbs_clear;
  logic [3:0]  kp_shift, ki_shift, lock_window_log2;
  logic [5:0]  edge_offset, start_code, forced_data_code, forced_edge_code;
  logic [27:0] forced_trims;
  logic [6:0]  cal_window;
  logic [3:0]  cal_settle_words;
  logic [7:0]  sync_words;
  logic        lock_without_prbs;
  logic [11:0] bias_settle, cal_settle, coupling_settle;
  logic [15:0] limit_reset, limit_bias, limit_cal_settle, limit_calibrate;
  logic [15:0] limit_coupling, limit_acquire, limit_lock;

  // status
  logic [3:0]  state, timeout_state, lock_losses;
  logic        locked, calibrated, prbs_seeded, seed_refused;
  logic [3:0]  cal_flags;

  // datapath
  logic [19:0]        data_word, edge_word;
  logic [4:0]         early_count, late_count;
  logic [5:0]         data_code, edge_code, pid_code, pie_code, load_code;
  logic signed [18:0] freq;
  logic               settled, loop_load;
  logic               calibration_start, calibration_rotate, calibration_downward, sequencer_cal;
  logic [6:0]         cal_trim_d0, cal_trim_e0, cal_trim_d1, cal_trim_e1;
  logic               lock_enable;
  logic               sequencer_reseed, sequencer_clear, prbs_count;
  logic [19:0]        loopback_word, checked_word;
  logic [4:0]         word_errors;
  logic [31:0]        prbs_errors;
  logic [43:0]        prbs_words;
  logic [6:0]         base_trim_d0, base_trim_d1, base_trim_e0, base_trim_e1;
  logic               data_on_target;

  // The reset is asserted at once and released on a CLK200 edge, so its
  // release to every register, on either clock, is a timed path.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk200 or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // eye scan
  logic               scan_start, scan_next, scan_stop;
  logic [5:0]         scan_phase_start;
  logic [3:0]         scan_phase_step, scan_threshold_step;
  logic [6:0]         scan_phase_count, scan_threshold_count;
  logic [7:0]         scan_threshold_start;
  logic [11:0]        scan_hold_words, scan_relock_words;
  logic [7:0]         scan_intervals;
  logic               scan_active, scan_hold, scan_reseed;
  logic [5:0]         scan_phase_offset;
  logic signed [7:0]  scan_threshold_offset;
  logic [3:0]         scan_status;
  logic               scan_point_unreached, scan_any_unreached;
  logic [6:0]         scan_phase_index, scan_threshold_index;
  logic [5:0]         scan_point_phase;
  logic [11:0]        scan_point_threshold;
  logic [24:0]        scan_point_errors;
  logic [5:0]         scan_point_code;

  // Calibration turns both interpolators one code a cycle. The loaded code
  // keeps four codes ahead of the data interpolator, so the slew limiters
  // never stop, including the edge's around its own polarity flips.
  assign load_code = !calibration_rotate  ? start_code :
                     calibration_downward ? pid_code - 6'd4 : pid_code + 6'd4;

  kudra_cdr_path cdr (
    .clk200, .rst_n(reset_n), .data_in, .edge_in, .kp_shift, .ki_shift, .edge_offset,
    .load(loop_load), .load_code, .force_codes, .forced_data_code, .forced_edge_code,
    .hold_votes(scan_hold), .phase_offset(scan_phase_offset),
    .clk_core, .data_word, .edge_word, .early_count, .late_count,
    .pid_pol, .pid_wt, .pie_pol, .pie_wt, .data_code, .edge_code, .pid_code, .pie_code,
    .freq, .settled, .data_on_target
  );

  kudra_sequencer sequencer (
    .clk(clk_core), .rst_n(reset_n), .enable, .restart, .count_clear(prbs_clear), .codes_forced(force_codes), .codes_settled(settled), .data_word,
    .calibration_done(calibrated), .locked, .prbs_seeded, .word_errors,
    .bias_settle(16'(bias_settle)), .cal_settle(16'(cal_settle)), .coupling_settle(16'(coupling_settle)),
    .sync_words, .lock_without_prbs, .limit_reset, .limit_bias, .limit_cal_settle, .limit_calibrate, .limit_coupling,
    .limit_acquire, .limit_lock,
    .state, .timeout_state, .lock_losses, .cal(sequencer_cal), .loop_load, .calibration_start, .lock_enable,
    .prbs_reseed(sequencer_reseed), .prbs_clear(sequencer_clear), .prbs_count
  );

  kudra_calibration calibration (
    .clk(clk_core), .rst_n(reset_n), .start(calibration_start), .abort(state != 4'd4),
    .hold(force_codes || force_trims),
    .data_word, .edge_word, .window(cal_window), .settle(cal_settle_words),
    .done(calibrated), .rotate(calibration_rotate), .downward(calibration_downward),
    .trim_d0(cal_trim_d0), .trim_e0(cal_trim_e0), .trim_d1(cal_trim_d1), .trim_e1(cal_trim_e1),
    .flags(cal_flags)
  );

  assign {base_trim_e1, base_trim_d1, base_trim_e0, base_trim_d0} =
    force_trims ? forced_trims : {cal_trim_e1, cal_trim_d1, cal_trim_e0, cal_trim_d0};

  // The scan only offsets a reachable point, so the sums stay within -63..63.
  function automatic logic [6:0] offset_trim(input logic [6:0] trim, input logic signed [7:0] offset);
    logic signed [8:0] sum;
    sum = (trim[6] ? -9'(trim[5:0]) : 9'(trim[5:0])) + 9'(offset);
    return sum < 0 ? {1'b1, 6'(-sum)} : {1'b0, 6'(sum)};
  endfunction

  // analog controls
  always_ff @(posedge clk_core or negedge reset_n) begin
    if (!reset_n) begin
      cal     <= 1'b0;
      trim_d0 <= '0;
      trim_e0 <= '0;
      trim_d1 <= '0;
      trim_e1 <= '0;
    end else begin
      cal     <= sequencer_cal;
      trim_d0 <= offset_trim(base_trim_d0, scan_threshold_offset);
      trim_d1 <= offset_trim(base_trim_d1, scan_threshold_offset);
      trim_e0 <= base_trim_e0;
      trim_e1 <= base_trim_e1;
    end
  end

  // forced codes say nothing about the loop's own lock
  kudra_lock_detector lock_detector (
    .clk(clk_core), .rst_n(reset_n), .enable(lock_enable), .hold(scan_hold || force_codes), .window_log2(lock_window_log2),
    .early_count, .late_count, .locked
  );

  // loopback source for checking the checker, one flipped bit on request
  kudra_prbs_generator loopback_generator (
    .clk(clk_core), .rst_n(reset_n), .load(1'b0), .load_history(7'h7f), .invert_first(inject_error),
    .word(loopback_word)
  );

  assign checked_word = prbs_loopback ? loopback_word : data_word;

  kudra_prbs_checker #(.WORDS_W(44), .ERROR_W(32)) prbs_checker (
    .clk(clk_core), .rst_n(reset_n), .word(checked_word),
    .reseed(sequencer_reseed || prbs_clear || scan_reseed),
    .count_enable((prbs_count && !scan_active && !force_codes) || prbs_loopback),
    .clear(sequencer_clear || prbs_clear),
    .seeded(prbs_seeded), .seed_refused, .word_errors,
    .word_count(prbs_words), .error_count(prbs_errors)
  );

  kudra_eye_scan eye_scan (
    .clk(clk_core), .rst_n(reset_n), .start(scan_start), .next(scan_next), .stop(scan_stop),
    .in_service(state == 4'd8 && locked),
    .interrupt(prbs_loopback || prbs_clear || force_codes || force_trims),
    .phase_start(scan_phase_start), .phase_step(scan_phase_step), .phase_count(scan_phase_count),
    .threshold_start(scan_threshold_start), .threshold_step(scan_threshold_step),
    .threshold_count(scan_threshold_count), .hold_words(scan_hold_words), .intervals(scan_intervals),
    .relock_words(scan_relock_words), .settle_words(cal_settle_words),
    .base_trim_d0, .base_trim_d1, .data_on_target, .loop_code(data_code), .seeded(prbs_seeded), .word_errors,
    .active(scan_active), .hold_votes(scan_hold), .reseed(scan_reseed),
    .phase_offset(scan_phase_offset), .threshold_offset(scan_threshold_offset),
    .status(scan_status), .point_unreached(scan_point_unreached), .any_unreached(scan_any_unreached),
    .phase_index(scan_phase_index), .threshold_index(scan_threshold_index),
    .point_phase(scan_point_phase), .point_threshold(scan_point_threshold),
    .point_errors(scan_point_errors), .point_code(scan_point_code)
  );

  kudra_registers registers (
    .clk(clk_core), .rst_n(reset_n),
    .address(reg_address), .write_data(reg_write_data), .write(reg_write), .read(reg_read),
    .read_data(reg_read_data), .error(reg_error),
    .enable, .restart, .force_codes, .force_trims, .prbs_loopback, .inject_error, .prbs_clear,
    .kp_shift, .ki_shift, .edge_offset, .start_code, .forced_data_code, .forced_edge_code,
    .forced_trims, .cal_window, .cal_settle_words, .lock_window_log2, .sync_words, .lock_without_prbs,
    .bias_settle, .cal_settle, .coupling_settle,
    .limit_reset, .limit_bias, .limit_cal_settle, .limit_calibrate, .limit_coupling,
    .limit_acquire, .limit_lock,
    .state, .timeout_state, .lock_losses, .locked, .calibrated, .prbs_seeded, .seed_refused, .cal_flags,
    .data_code, .edge_code, .pid_code, .pie_code,
    .trims({trim_e1, trim_d1, trim_e0, trim_d0}), .freq, .prbs_errors, .prbs_words,
    .scan_start, .scan_next, .scan_stop, .scan_phase_start, .scan_phase_step, .scan_phase_count,
    .scan_threshold_start, .scan_threshold_step, .scan_threshold_count, .scan_hold_words,
    .scan_intervals, .scan_relock_words,
    .scan_status, .scan_point_unreached, .scan_any_unreached, .scan_phase_index,
    .scan_threshold_index, .scan_point_phase, .scan_point_threshold, .scan_point_errors, .scan_point_code
  );

endmodule
