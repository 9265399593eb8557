// Badlane timed model
`timescale 1ns/1ps

module badlane (
  input  wire        CLK,
  input  wire        RE,
  input  wire        WE,
  input  wire [3:0]  A,
  input  wire [15:0] D,
  output logic [15:0] Q,
  input  wire        VDD,
  input  wire        VSS
);

  localparam real SETUP_NS = 0.5;
  localparam real HOLD_NS = 0.5;
  localparam real LONG_AGO = -1.0e9;
  localparam integer KEY_COUNT = 21;

  logic [15:0] words [0:15];

  task automatic store(input logic [3:0] address, input logic [15:0] data);
    words[address] = data;
  endtask

  // Parameter file
  string key_names [0:KEY_COUNT-1];
  real key_values [0:KEY_COUNT-1];
  bit key_seen [0:KEY_COUNT-1];
  string corner;

  // Derived figures
  real window_ns, split_mv, resolve_at, access_ns;
  real read_low_sigma, read_high_sigma, read_margin_sigma, write_margin_sigma;
  real split_sigma_mv, sense_margin_sigma;
  real cell_failure, column_failure, yield_pct, leakage_na_per_bit;

  // Cycle state
  real edge_time = LONG_AGO;
  real re_changed = LONG_AGO;
  real we_changed = LONG_AGO;
  real address_changed = LONG_AGO;
  real data_changed = LONG_AGO;
  logic cycle_write;
  logic [3:0] cycle_address;

  // Pending reads
  integer epoch = 0;
  logic launch_toggle = 1'b0;
  logic [15:0] arriving_word;
  logic [30:0] arriving_epoch;
  logic arriving_toggle;

  // Compare by code because Icarus reads "\r" as a plain r
  function automatic bit is_space(byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd13 || character == 8'd10;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Take plain decimal numbers only, so that a value with a unit or a stray character is refused
  function automatic bit is_number(string text);
    integer position = 0;
    integer mantissa_digits = 0;
    integer exponent_digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-"))
      position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      mantissa_digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        mantissa_digits++;
      end
    end
    if (mantissa_digits == 0)
      return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-"))
        position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        exponent_digits++;
      end
      if (exponent_digits == 0)
        return 0;
    end
    return position == text.len();
  endfunction

  function automatic bit is_word(string text);
    if (text.len() == 0)
      return 0;
    for (integer position = 0; position < text.len(); position++)
      if (!(is_digit(text[position]) || text[position] == "_" ||
            (text[position] >= "a" && text[position] <= "z") ||
            (text[position] >= "A" && text[position] <= "Z")))
        return 0;
    return 1;
  endfunction

  function automatic integer key_index(string key);
    for (integer index = 0; index < KEY_COUNT; index++)
      if (key_names[index] == key)
        return index;
    return -1;
  endfunction

  function automatic real parameter_value(string key);
    return key_values[key_index(key)];
  endfunction

  // One-sided normal tail. Use the erfc fit of Numerical Recipes in C, section 6.2, because its
  // error is bounded relative to the result, which the far tails of the yield need.
  function automatic real tail(real sigmas);
    real z, t, complement;
    z = (sigmas < 0.0 ? -sigmas : sigmas) / $sqrt(2.0);
    t = 1.0 / (1.0 + 0.5 * z);
    complement = t * $exp(-z * z - 1.26551223 + t * (1.00002368 + t * (0.37409196 +
                 t * (0.09678418 + t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 +
                 t * (1.48851587 + t * (-0.82215223 + t * 0.17087277)))))))));
    return sigmas >= 0.0 ? 0.5 * complement : 1.0 - 0.5 * complement;
  endfunction

  task automatic read_parameters();
    string path, line, token, name, text;
    integer file, line_number, token_count, index, position, start;

    // Name the keys
    key_names[0] = "corner";
    key_names[1] = "vdd_v";
    key_names[2] = "row_ns";
    key_names[3] = "sae_ns";
    key_names[4] = "read_current_ua";
    key_names[5] = "read_current_sigma_pct";
    key_names[6] = "bitline_ff";
    key_names[7] = "resolve_ns";
    key_names[8] = "resolve_split_mv";
    key_names[9] = "resolve_tau_ns";
    key_names[10] = "output_ns";
    key_names[11] = "snm_low_mv";
    key_names[12] = "snm_low_sigma_mv";
    key_names[13] = "snm_high_mv";
    key_names[14] = "snm_high_sigma_mv";
    key_names[15] = "write_mv";
    key_names[16] = "write_sigma_mv";
    key_names[17] = "offset_sigma_mv";
    key_names[18] = "cell_leak_na";
    key_names[19] = "column_leak_na";
    key_names[20] = "periphery_leak_na";

    // Open the file
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model: no parameter file given (+params=PATH)");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model: cannot open parameter file %s", path);

    // Read name and value pairs
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      token_count = 0;
      position = 0;
      while (position < line.len() && line[position] != "#") begin
        if (is_space(line[position])) begin
          position++;
          continue;
        end
        start = position;
        while (position < line.len() && line[position] != "#" && !is_space(line[position]))
          position++;
        token = line.substr(start, position - 1);
        if (token_count == 0)
          name = token;
        else if (token_count == 1)
          text = token;
        token_count++;
      end
      if (token_count == 0)
        continue;
      if (token_count != 2)
        $fatal(1, "model: %s line %0d is not a name and a value", path, line_number);

      index = key_index(name);
      if (index < 0)
        $fatal(1, "model: %s line %0d has unknown key %s", path, line_number, name);
      if (key_seen[index])
        $fatal(1, "model: %s line %0d repeats key %s", path, line_number, name);
      key_seen[index] = 1;
      if (index == 0) begin
        if (!is_word(text))
          $fatal(1, "model: %s line %0d has a corner that is not a name", path, line_number);
        corner = text;
      end else begin
        if (!is_number(text))
          $fatal(1, "model: %s line %0d has %s, not a number", path, line_number, text);
        key_values[index] = text.atoreal();
      end
    end
    $fclose(file);

    // Check every key is present
    for (index = 0; index < KEY_COUNT; index++)
      if (!key_seen[index])
        $fatal(1, "model: %s has no key %s", path, key_names[index]);
  endtask

  task automatic derive();
    real row_ns, sae_ns, read_current_ua, bitline_ff, resolve_split_mv, offset_sigma_mv;
    real snm_low_sigma_mv, snm_high_sigma_mv, write_sigma_mv, spread_mv;

    row_ns = parameter_value("row_ns");
    sae_ns = parameter_value("sae_ns");
    read_current_ua = parameter_value("read_current_ua");
    bitline_ff = parameter_value("bitline_ff");
    resolve_split_mv = parameter_value("resolve_split_mv");
    offset_sigma_mv = parameter_value("offset_sigma_mv");
    snm_low_sigma_mv = parameter_value("snm_low_sigma_mv");
    snm_high_sigma_mv = parameter_value("snm_high_sigma_mv");
    write_sigma_mv = parameter_value("write_sigma_mv");

    // Reject values the equations cannot take
    if (read_current_ua <= 0.0 || bitline_ff <= 0.0 || resolve_split_mv <= 0.0)
      $fatal(1, "model: read_current_ua, bitline_ff and resolve_split_mv must be positive");
    if (snm_low_sigma_mv <= 0.0 || snm_high_sigma_mv <= 0.0 || write_sigma_mv <= 0.0)
      $fatal(1, "model: every margin sigma must be positive");

    // Read path
    window_ns = sae_ns - row_ns;
    if (window_ns <= 0.0)
      $fatal(1, "model: SAE at %g ns does not follow the wordline at %g ns", sae_ns, row_ns);
    split_mv = read_current_ua * window_ns / bitline_ff * 1000.0;
    resolve_at = parameter_value("resolve_ns") +
                 parameter_value("resolve_tau_ns") * $ln(resolve_split_mv / split_mv);
    access_ns = row_ns + window_ns + resolve_at + parameter_value("output_ns");
    if (access_ns <= 0.0)
      $fatal(1, "model: access time %g ns is not positive", access_ns);

    // Margins in sigma
    read_low_sigma = parameter_value("snm_low_mv") / snm_low_sigma_mv;
    read_high_sigma = parameter_value("snm_high_mv") / snm_high_sigma_mv;
    read_margin_sigma = read_low_sigma < read_high_sigma ? read_low_sigma : read_high_sigma;
    write_margin_sigma = parameter_value("write_mv") / write_sigma_mv;
    split_sigma_mv = split_mv * parameter_value("read_current_sigma_pct") / 100.0;
    spread_mv = $sqrt(split_sigma_mv * split_sigma_mv + offset_sigma_mv * offset_sigma_mv);
    if (spread_mv <= 0.0)
      $fatal(1, "model: read_current_sigma_pct and offset_sigma_mv are both 0");
    sense_margin_sigma = split_mv / spread_mv;

    // Yield and standby current
    cell_failure = tail(read_low_sigma) + tail(read_high_sigma) + 2.0 * tail(write_margin_sigma);
    column_failure = tail(sense_margin_sigma);
    yield_pct = 100.0 * $pow(1.0 - cell_failure, 256.0) * $pow(1.0 - column_failure, 16.0);
    leakage_na_per_bit = (256.0 * parameter_value("cell_leak_na") +
                          16.0 * parameter_value("column_leak_na") +
                          parameter_value("periphery_leak_na")) / 256.0;
  endtask

  task automatic report();
    $display("model: corner %0s at %g V", corner, parameter_value("vdd_v"));
    $display("model: window_ns = %.6g", window_ns);
    $display("model: split_mv = %.6g", split_mv);
    $display("model: resolve_ns = %.6g", resolve_at);
    $display("model: access_ns = %.6g", access_ns);
    $display("model: read_low_sigma = %.6g", read_low_sigma);
    $display("model: read_high_sigma = %.6g", read_high_sigma);
    $display("model: read_margin_sigma = %.6g", read_margin_sigma);
    $display("model: write_margin_sigma = %.6g", write_margin_sigma);
    $display("model: split_sigma_mv = %.6g", split_sigma_mv);
    $display("model: sense_margin_sigma = %.6g", sense_margin_sigma);
    $display("model: cell_failure = %.6e", cell_failure);
    $display("model: column_failure = %.6e", column_failure);
    $display("model: yield_pct = %.8g", yield_pct);
    $display("model: leakage_na_per_bit = %.6g", leakage_na_per_bit);
  endtask

  initial begin
    read_parameters();
    derive();
    report();
  end

  // Drive Q and the cycle's word unknown
  task automatic spoil(input logic may_write, input logic [3:0] address);
    epoch++;
    Q = 'x;
    if (may_write !== 1'b0) begin
      if (^address === 1'bx)
        for (integer index = 0; index < 16; index++)
          store(index, 'x);
      else
        store(address, 'x);
    end
  endtask

  task automatic launch_read(input logic [15:0] word);
    launch_toggle = ~launch_toggle;
    {arriving_epoch, arriving_toggle, arriving_word} <= #(access_ns)
        {epoch[30:0], launch_toggle, word};
  endtask

  // Complete a read unless a violation came after its edge
  always @(arriving_toggle)
    if (arriving_epoch == epoch[30:0])
      Q = arriving_word;

  task automatic warn_setup(input string pin);
    $display("model: setup violation on %0s at %.3f ns", pin, $realtime);
  endtask

  // Clock edge
  always @(posedge CLK) begin
    logic read_enable, write_enable;
    logic [3:0] address;
    logic [15:0] data;

    if (CLK === 1'b1) begin
      edge_time = $realtime;

      // Take inputs, unknown where setup is missed
      read_enable = RE;
      write_enable = WE;
      address = A;
      data = D;
      if (edge_time - re_changed < SETUP_NS) begin
        read_enable = 1'bx;
        warn_setup("RE");
      end
      if (edge_time - we_changed < SETUP_NS) begin
        write_enable = 1'bx;
        warn_setup("WE");
      end
      if (edge_time - address_changed < SETUP_NS) begin
        address = 'x;
        warn_setup("A");
      end
      if (edge_time - data_changed < SETUP_NS) begin
        data = 'x;
        warn_setup("D");
      end
      cycle_write = write_enable;
      cycle_address = address;

      // Lose everything without a good supply
      if (VDD !== 1'b1 || VSS !== 1'b0) begin
        $display("model: supply off at %.3f ns, storage lost", edge_time);
        epoch++;
        Q = 'x;
        for (integer index = 0; index < 16; index++)
          store(index, 'x);
      end

      // Run the cycle
      else if (^{read_enable, write_enable, address, data} === 1'bx)
        spoil(write_enable, address);
      else if (write_enable)
        store(address, data);
      else if (read_enable)
        launch_read(words[address]);
    end
  end

  // Hold checks
  task automatic check_hold(input string pin, input bit on_write_enable, input bit on_address);
    if ($realtime - edge_time < HOLD_NS) begin
      $display("model: hold violation on %0s at %.3f ns", pin, $realtime);
      if (on_write_enable)
        cycle_write = 1'bx;
      if (on_address)
        cycle_address = 'x;
      spoil(cycle_write, cycle_address);
    end
  endtask

  always @(RE) begin
    re_changed = $realtime;
    check_hold("RE", 0, 0);
  end

  always @(WE) begin
    we_changed = $realtime;
    check_hold("WE", 1, 0);
  end

  always @(A) begin
    address_changed = $realtime;
    check_hold("A", 0, 1);
  end

  always @(D) begin
    data_changed = $realtime;
    check_hold("D", 0, 0);
  end

endmodule
