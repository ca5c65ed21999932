// Block characterisation of the Nelif model, read at time 0 and interpolated at the current code.
`timescale 1ns / 1fs

module nelif_table (
    input  logic [6:0] code,
    output real        osc_hz,
    output real        centre_hz,
    output real        f0_hz,
    output real        q,
    output real        gain
);

  localparam int CODES = 128;
  localparam int FIELDS = 6;

  real osc_at[CODES], centre_at[CODES], f0_at[CODES], q_at[CODES], gain_at[CODES];
  bit  ready = 0;

  // LINE PARSING

  string tokens[FIELDS + 1];
  int    token_count;

  function automatic bit is_space(byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  // Words of one line, counted up to FIELDS + 1
  task automatic split(input string line);
    int start;
    token_count = 0;
    start = -1;
    for (int index = 0; index <= line.len(); index++) begin
      if (index == line.len() || is_space(line[index])) begin
        if (start >= 0 && token_count <= FIELDS) begin
          tokens[token_count] = line.substr(start, index - 1);
          token_count++;
        end else if (start >= 0) begin
          token_count = FIELDS + 1;
        end
        start = -1;
      end else if (start < 0) begin
        start = index;
      end
    end
  endtask

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // A plain decimal with an optional exponent, since $sscanf stops quietly where it cannot read on
  function automatic bit is_number(string text);
    int index, digits;
    index = 0;
    digits = 0;
    if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
    while (index < text.len() && is_digit(text[index])) begin
      index++;
      digits++;
    end
    if (index < text.len() && text[index] == ".") begin
      index++;
      while (index < text.len() && is_digit(text[index])) begin
        index++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
      index++;
      if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
      digits = 0;
      while (index < text.len() && is_digit(text[index])) begin
        index++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return index == text.len();
  endfunction

  // Digits only, since $sscanf reads "64.5" as the code 64
  function automatic bit is_code(string text);
    if (text.len() == 0 || text.len() > 3) return 0;
    for (int index = 0; index < text.len(); index++) if (!is_digit(text[index])) return 0;
    return text.len() == 1 || text[0] != "0";
  endfunction

  // READING

  initial begin : read
    string path, line, expected, field_text;
    int    channel, line_number, rows, scanned, code_value, last_code;
    int    listed[CODES];
    real   value, values[FIELDS - 1];
    real   osc_row[CODES], centre_row[CODES], f0_row[CODES], q_row[CODES], gain_row[CODES];
    bit    header_seen;

    if (!$value$plusargs("nelif_table=%s", path))
      $fatal(1, "nelif_table: no table given (+nelif_table=PATH)");
    channel = $fopen(path, "r");
    if (channel == 0) $fatal(1, "nelif_table: cannot open %s", path);

    expected = "code osc_hz centre_hz f0_hz q gain";
    header_seen = 0;
    rows = 0;
    last_code = -1;
    line_number = 0;
    while ($fgets(line, channel) > 0) begin
      line_number++;
      split(line);
      if (token_count == 0) continue;
      if (tokens[0][0] == "#") continue;

      // Column names
      if (!header_seen) begin
        if (token_count != FIELDS || tokens[0] != "code" || tokens[1] != "osc_hz"
            || tokens[2] != "centre_hz" || tokens[3] != "f0_hz" || tokens[4] != "q" || tokens[5] != "gain")
          $fatal(1, "nelif_table: %s line %0d: expected the column names '%s'", path, line_number, expected);
        header_seen = 1;
        continue;
      end

      // One row a code
      if (token_count != FIELDS)
        $fatal(1, "nelif_table: %s line %0d: %0s fields, expected %0d", path, line_number,
               token_count > FIELDS ? "too many" : "too few", FIELDS);
      if (!is_code(tokens[0]))
        $fatal(1, "nelif_table: %s line %0d: code '%s' is not an integer 0..127", path, line_number, tokens[0]);
      field_text = tokens[0];
      scanned = $sscanf(field_text, "%d", code_value);
      if (scanned != 1 || code_value > CODES - 1)
        $fatal(1, "nelif_table: %s line %0d: code '%s' is not an integer 0..127", path, line_number, tokens[0]);
      if (code_value <= last_code)
        $fatal(1, "nelif_table: %s line %0d: code %0d does not follow code %0d in ascending order",
               path, line_number, code_value, last_code);
      for (int field = 1; field < FIELDS; field++) begin
        field_text = tokens[field];
        if (!is_number(field_text) || $sscanf(field_text, "%f", value) != 1)
          $fatal(1, "nelif_table: %s line %0d: '%s' is not a number", path, line_number, tokens[field]);
        if (!(value > 0.0) || value > 1.0e30)
          $fatal(1, "nelif_table: %s line %0d: '%s' is not a positive value", path, line_number, tokens[field]);
        values[field - 1] = value;
      end
      listed[rows] = code_value;
      osc_row[rows] = values[0];
      centre_row[rows] = values[1];
      f0_row[rows] = values[2];
      q_row[rows] = values[3];
      gain_row[rows] = values[4];
      rows++;
      last_code = code_value;
    end
    $fclose(channel);

    if (!header_seen) $fatal(1, "nelif_table: %s has no line of column names", path);
    if (rows == 0 || listed[0] != 0) $fatal(1, "nelif_table: %s has no row for code 0", path);
    if (listed[rows - 1] != CODES - 1) $fatal(1, "nelif_table: %s has no row for code 127", path);

    // Every code from its listed neighbours, log-linear in the frequencies
    for (int row = 0; row < rows - 1; row++) begin
      for (int code_index = listed[row]; code_index <= listed[row + 1]; code_index++) begin
        real share;
        share = real'(code_index - listed[row]) / real'(listed[row + 1] - listed[row]);
        osc_at[code_index] = $exp($ln(osc_row[row]) + share * ($ln(osc_row[row + 1]) - $ln(osc_row[row])));
        centre_at[code_index] = $exp($ln(centre_row[row]) + share * ($ln(centre_row[row + 1]) - $ln(centre_row[row])));
        f0_at[code_index] = $exp($ln(f0_row[row]) + share * ($ln(f0_row[row + 1]) - $ln(f0_row[row])));
        q_at[code_index] = q_row[row] + share * (q_row[row + 1] - q_row[row]);
        gain_at[code_index] = gain_row[row] + share * (gain_row[row + 1] - gain_row[row]);
      end
    end
    ready = 1;
  end

  // LOOK-UP
  // An unknown code (before reset) gives zeros, which stop the oscillator
  // and hold the filter.

  always @(code, ready) begin
    if (ready && !$isunknown(code)) begin
      osc_hz = osc_at[code];
      centre_hz = centre_at[code];
      f0_hz = f0_at[code];
      q = q_at[code];
      gain = gain_at[code];
    end else begin
      osc_hz = 0.0;
      centre_hz = 0.0;
      f0_hz = 0.0;
      q = 0.0;
      gain = 0.0;
    end
  end

endmodule
