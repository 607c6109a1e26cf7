`timescale 1ns/1fs

// simulation time in seconds; every model keeps a 1 ns time unit
`define NOW ($realtime * 1e-9)

package model_params;

  localparam int CAPACITY = 400;

  string names [0:2*CAPACITY-1];
  real values [0:2*CAPACITY-1];
  int count [0:1];
  bit loaded = 0;
  bit two_files = 0;
  real drift = 0.0;  // 0 gives the +params file, 1 the +params_to file

  // READING
  function automatic void read_file(int slot, string path);
    int fd, found, n;
    string line, name, token, rest;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open the parameter file %s", path);
    count[slot] = 0;
    while ($fgets(line, fd) != 0) begin
      n = $sscanf(line, "%s %s %s", name, token, rest);
      if (n <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (n != 2) $fatal(1, "%s: the line for %s is not 'name value'", path, name);
      if ($sscanf(token, "%f%s", value, rest) != 1) $fatal(1, "%s: %s has no number (%s)", path, name, token);
      for (int k = 0; k < count[slot]; k++)
        if (names[slot*CAPACITY + k] == name) $fatal(1, "%s: %s is given twice", path, name);
      if (count[slot] == CAPACITY) $fatal(1, "%s holds more than %0d parameters", path, CAPACITY);
      names[slot*CAPACITY + count[slot]] = name;
      values[slot*CAPACITY + count[slot]] = value;
      count[slot]++;
    end
    $fclose(fd);
    if (count[slot] == 0) $fatal(1, "%s holds no parameters", path);
  endfunction

  function automatic void load();
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file: pass +params=FILE");
    read_file(0, path);
    if ($value$plusargs("params_to=%s", path)) begin
      read_file(1, path);
      two_files = 1;
    end
    loaded = 1;
  endfunction

  function automatic real lookup(int slot, string name);
    for (int k = 0; k < count[slot]; k++)
      if (names[slot*CAPACITY + k] == name) return values[slot*CAPACITY + k];
    $fatal(1, "parameter %s is missing from the %s file", name, slot == 0 ? "+params" : "+params_to");
    return 0.0;
  endfunction

  // VALUE AT THE PRESENT DRIFT
  function automatic real get(string name);
    real first;
    if (!loaded) load();
    first = lookup(0, name);
    if (!two_files) return first;
    return first + drift * (lookup(1, name) - first);
  endfunction

  function automatic real indexed(string name, int index);
    return get($sformatf("%s_%0d", name, index));
  endfunction

  function automatic real indexed2(string name, int first, int second);
    return get($sformatf("%s_%0d_%0d", name, first, second));
  endfunction

endpackage
