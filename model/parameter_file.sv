`timescale 1ns / 1ps

package parameter_file;

  real values[string];
  bit loaded = 0;

  string required[$] = '{
    "vdd", "vcm", "vrefp", "vrefn", "temperature",
    "cs1_p", "cs1_n", "cr1_a_p", "cr1_a_n", "cr1_b_p", "cr1_b_n", "cp1",
    "cg_p", "cg_n", "cg_p_side", "cg_n_side",
    "cs2", "cr2", "cp2", "cu", "c1", "c2",
    "ota1_gain", "ota2_gain", "ota1_swing", "ota2_swing",
    "tau1_transfer", "tau1_reconnect", "tau2_transfer", "tau2_reconnect",
    "t_transfer", "t_reconnect",
    "loss1_as", "loss1_bs", "loss1_ax", "loss1_bx",
    "loss2_as", "loss2_bs", "loss2_ax", "loss2_bx",
    "comparator_offset", "comparator_noise"
  };

  string y2_sides[$] = '{"y2p", "y2n"};
  string coupled_plates[$] = '{"ap1", "ab1", "ap2", "ab2", "bp1", "bb1", "bp2", "bb2", "tp", "tn", "bp", "bn"};

  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\r" || c == "\n";
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit valid_name(string name);
    if (name.len() == 0) return 0;
    for (int i = 0; i < name.len(); i++) begin
      byte c = name.getc(i);
      if (!(is_digit(c) || (c >= "a" && c <= "z") || c == "_")) return 0;
    end
    return 1;
  endfunction

  // decimal float: sign, digits with an optional point, optional exponent
  function automatic bit valid_number(string text);
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
    while (i < text.len() && is_digit(text.getc(i))) begin i++; digits++; end
    if (i < text.len() && text.getc(i) == ".") begin
      i++;
      while (i < text.len() && is_digit(text.getc(i))) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text.getc(i) == "e" || text.getc(i) == "E")) begin
      int exponent = 0;
      i++;
      if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
      while (i < text.len() && is_digit(text.getc(i))) begin i++; exponent++; end
      if (exponent == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit known_coupling(string name);
    foreach (y2_sides[s])
      foreach (coupled_plates[p])
        if (name == {"coupling_", y2_sides[s], "_", coupled_plates[p]}) return 1;
    return 0;
  endfunction

  function automatic bit is_required(string name);
    foreach (required[i])
      if (required[i] == name) return 1;
    return 0;
  endfunction

  function automatic void load(string path);
    int fd;
    int number = 0;
    string line;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "parameter file %s cannot be opened", path);

    while ($fgets(line, fd) != 0) begin
      string fields[$];
      string field = "";
      number++;

      // split on white space
      for (int i = 0; i < line.len(); i++) begin
        if (is_space(line.getc(i))) begin
          if (field.len() > 0) fields.push_back(field);
          field = "";
        end else begin
          field = {field, string'(line.getc(i))};
        end
      end
      if (field.len() > 0) fields.push_back(field);
      if (fields.size() == 0 || fields[0].getc(0) == "#") continue;

      if (fields.size() != 2)
        $fatal(1, "%s line %0d: expected 'name value', found %0d fields", path, number, fields.size());
      if (!valid_name(fields[0]))
        $fatal(1, "%s line %0d: bad name '%s'", path, number, fields[0]);
      if (!valid_number(fields[1]))
        $fatal(1, "%s line %0d: '%s' is not a number", path, number, fields[1]);
      if (!is_required(fields[0]) && !known_coupling(fields[0]))
        $fatal(1, "%s line %0d: unknown name '%s'", path, number, fields[0]);
      if (values.exists(fields[0]))
        $fatal(1, "%s line %0d: '%s' given twice", path, number, fields[0]);
      values[fields[0]] = fields[1].atoreal();
    end
    $fclose(fd);

    foreach (required[i])
      if (!values.exists(required[i])) $fatal(1, "%s: '%s' is missing", path, required[i]);
    // losses may be negative (a pair that gains), temperature and the sides are signed
    foreach (values[name])
      if (values[name] < 0.0 && name.substr(0, 3) != "loss" && name != "temperature"
          && name != "cg_p_side" && name != "cg_n_side")
        $fatal(1, "%s: '%s' is negative", path, name);
    if ((values["cg_p_side"] != 1.0 && values["cg_p_side"] != -1.0)
        || (values["cg_n_side"] != 1.0 && values["cg_n_side"] != -1.0))
      $fatal(1, "%s: cg_p_side and cg_n_side must be +1 or -1", path);
    loaded = 1;
  endfunction

  // every module asks for the file, and the first call reads it
  function automatic void require();
    string path;
    if (loaded) return;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters=FILE given");
    load(path);
  endfunction

  function automatic real get(string name);
    require();
    if (!values.exists(name)) $fatal(1, "parameter '%s' is missing", name);
    return values[name];
  endfunction

  function automatic real coupling(string side, string plate);
    require();
    return values.exists({"coupling_", side, "_", plate}) ? values[{"coupling_", side, "_", plate}] : 0.0;
  endfunction

endpackage
