module ridbp_bench;

  localparam int STDERR = 32'h8000_0002;

  string names[$] = '{
    "fs", "substeps", "forward_rate", "return_rate", "loss1", "loss2", "input_rate", "qenh_rate", "qenh_limit",
    "in_c3", "in_c5", "res_c3", "res_c5", "res_p3", "res_p5", "curve_limit", "dac1", "dac2", "dac_delay",
    "dac_tau", "bit_delay", "sum1", "sum2", "sum_tau", "direct", "offset", "hysteresis",
    "resolve_1mv", "regeneration_tau", "latch_window", "noise_density"
  };
  real values[string];

  ridbp_model model();

  // a failed run leaves one line on stderr and a failing exit status
  function automatic void fail(string message);
    $fdisplay(STDERR, "ridbp_model: %s", message);
    $fatal(1);
  endfunction

  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\r" || c == "\n";
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic string trimmed(string text);
    int first = 0;
    int last_index = text.len() - 1;
    while (first <= last_index && is_space(text.getc(first))) first++;
    while (last_index >= first && is_space(text.getc(last_index))) last_index--;
    return first > last_index ? "" : text.substr(first, last_index);
  endfunction

  // a decimal number in full, so that "1.5x", "nan" and "inf" are refused
  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    int exponent_digits = 0;
    if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
    while (i < text.len() && is_digit(text.getc(i))) begin i++; digits++; end
    if (i < text.len() && text.getc(i) == ".") begin
      i++;
      while (i < text.len() && is_digit(text.getc(i))) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text.getc(i) == "e" || text.getc(i) == "E")) begin
      i++;
      if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
      while (i < text.len() && is_digit(text.getc(i))) begin i++; exponent_digits++; end
      if (exponent_digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_finite(real value);
    return value == value && value - value == 0.0;
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic bit is_known(string name);
    foreach (names[i]) if (names[i] == name) return 1;
    return 0;
  endfunction

  task automatic read_parameters(string path);
    int file, line_number, split;
    string line, name, text;
    real value;

    file = $fopen(path, "r");
    if (file == 0) fail($sformatf("+params: cannot open parameter file %s", path));

    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;

      // strip the comment
      for (int i = 0; i < line.len(); i++) begin
        if (line.getc(i) == "#") begin
          line = i == 0 ? "" : line.substr(0, i - 1);
          break;
        end
      end
      line = trimmed(line);
      if (line.len() == 0) continue;

      split = -1;
      for (int i = 0; i < line.len(); i++) begin
        if (line.getc(i) == "=") begin
          split = i;
          break;
        end
      end
      if (split <= 0) fail($sformatf("%s line %0d: expected name = value, not '%s'", path, line_number, line));
      name = trimmed(line.substr(0, split - 1));
      text = split == line.len() - 1 ? "" : trimmed(line.substr(split + 1, line.len() - 1));

      if (!is_known(name)) fail($sformatf("%s line %0d: unknown parameter %s", path, line_number, name));
      if (values.exists(name)) fail($sformatf("%s line %0d: parameter %s given twice", path, line_number, name));
      value = text.atoreal();
      if (!is_number(text) || !is_finite(value))
        fail($sformatf("%s line %0d: parameter %s = '%s' is not a finite number", path, line_number, name, text));
      values[name] = value;
    end
    $fclose(file);

    foreach (names[i])
      if (!values.exists(names[i])) fail($sformatf("%s: parameter %s is missing", path, names[i]));
  endtask

  task automatic require(string name, bit condition, string rule);
    if (!condition) fail($sformatf("parameter %s = %g must be %s", name, values[name], rule));
  endtask

  task automatic check_parameters();
    real period, limit;

    require("fs", values["fs"] > 0.0, "above 0");
    period = 1.0 / values["fs"];
    require("substeps", values["substeps"] == $floor(values["substeps"]), "a whole number");
    require("substeps", values["substeps"] >= 64.0 && values["substeps"] <= 4096.0, "from 64 to 4096");
    require("forward_rate", values["forward_rate"] > 0.0, "above 0");
    require("return_rate", values["return_rate"] > 0.0, "above 0");
    require("input_rate", values["input_rate"] > 0.0, "above 0");
    require("qenh_rate", values["qenh_rate"] >= 0.0, "at least 0");
    require("qenh_limit", values["qenh_limit"] > 0.0, "above 0");
    require("bit_delay", values["bit_delay"] >= 0.0 && values["bit_delay"] < period, "at least 0 and below 1/fs");
    require("dac_delay", values["dac_delay"] >= 0.0 && values["dac_delay"] < period, "at least 0 and below 1/fs");
    require("dac_tau", values["dac_tau"] >= 0.0, "at least 0");
    require("regeneration_tau", values["regeneration_tau"] >= 0.0, "at least 0");
    require("noise_density", values["noise_density"] >= 0.0, "at least 0");
    require("sum_tau", values["sum_tau"] >= 0.0, "at least 0");
    require("resolve_1mv", values["resolve_1mv"] >= 0.0, "at least 0");
    require("latch_window", values["latch_window"] > 0.0, "above 0");
    require("curve_limit", values["curve_limit"] > 0.0, "above 0");

    // curve coefficients against the limit
    limit = values["curve_limit"];
    require("in_c3", magnitude(values["in_c3"]) * limit ** 2 < 1.0, "below 1 / curve_limit^2 in magnitude");
    require("in_c5", magnitude(values["in_c5"]) * limit ** 4 < 1.0, "below 1 / curve_limit^4 in magnitude");
    require("res_c3", magnitude(values["res_c3"]) * limit ** 2 < 1.0, "below 1 / curve_limit^2 in magnitude");
    require("res_c5", magnitude(values["res_c5"]) * limit ** 4 < 1.0, "below 1 / curve_limit^4 in magnitude");
    require("res_p3", magnitude(values["res_p3"]) * limit ** 2 < 1.0, "below 1 / curve_limit^2 in magnitude");
    require("res_p5", magnitude(values["res_p5"]) * limit ** 4 < 1.0, "below 1 / curve_limit^4 in magnitude");
  endtask

  task automatic set_parameters();
    model.fs = values["fs"];
    model.substeps = int'(values["substeps"]);
    model.forward_rate = values["forward_rate"];
    model.return_rate = values["return_rate"];
    model.loss1 = values["loss1"];
    model.loss2 = values["loss2"];
    model.input_rate = values["input_rate"];
    model.qenh_rate = values["qenh_rate"];
    model.qenh_limit = values["qenh_limit"];
    model.in_c3 = values["in_c3"];
    model.in_c5 = values["in_c5"];
    model.res_c3 = values["res_c3"];
    model.res_c5 = values["res_c5"];
    model.res_p3 = values["res_p3"];
    model.res_p5 = values["res_p5"];
    model.curve_limit = values["curve_limit"];
    model.dac1 = values["dac1"];
    model.dac2 = values["dac2"];
    model.dac_delay = values["dac_delay"];
    model.dac_tau = values["dac_tau"];
    model.bit_delay = values["bit_delay"];
    model.sum1 = values["sum1"];
    model.sum2 = values["sum2"];
    model.sum_tau = values["sum_tau"];
    model.direct = values["direct"];
    model.offset = values["offset"];
    model.hysteresis = values["hysteresis"];
    model.resolve_1mv = values["resolve_1mv"];
    model.regeneration_tau = values["regeneration_tau"];
    model.latch_window = values["latch_window"];
    model.noise_density = values["noise_density"];
  endtask

  // stimulus plusargs, each required
  function automatic string plusarg(string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) fail($sformatf("+%s missing", name));
    return text;
  endfunction

  function automatic real number_plusarg(string name);
    string text = plusarg(name);
    real value = text.atoreal();
    if (!is_number(text) || !is_finite(value)) fail($sformatf("+%s=%s is not a finite number", name, text));
    return value;
  endfunction

  function automatic longint count_plusarg(string name);
    string text = plusarg(name);
    longint value;
    if (text.len() == 0 || text.len() > 18) fail($sformatf("+%s=%s is not a whole number of up to 18 digits", name, text));
    for (int i = 0; i < text.len(); i++)
      if (!is_digit(text.getc(i))) fail($sformatf("+%s=%s is not a whole number", name, text));
    void'($sscanf(text, "%d", value));
    return value;
  endfunction

  initial begin
    string params_path, out_path;
    longint cycles, seed;
    int out;

    params_path = plusarg("params");
    out_path = plusarg("out");
    cycles = count_plusarg("cycles");
    seed = count_plusarg("seed");
    model.tone = number_plusarg("tone");
    model.amplitude = number_plusarg("amplitude");
    model.phase = number_plusarg("phase");
    if (cycles < 1) fail("+cycles must be at least 1");

    read_parameters(params_path);
    check_parameters();
    set_parameters();
    model.prepare(seed);

    out = $fopen(out_path, "w");
    if (out == 0) fail($sformatf("+out: cannot write %s", out_path));

    // one line a cycle: the decided bit and V1, V2 and y at its rising edge
    for (longint k = 0; k < cycles; k++) begin
      model.decide(k);
      $fwrite(out, "%0d %.9e %.9e %.9e\n", model.decided, model.v1, model.v2, model.y);
      model.integrate(k);
    end
    $fclose(out);
    $finish;
  end

endmodule
