// Real-number model of the Kaistep analog part, driven by the controller's lines.
`timescale 1ns / 1ps
module kaistep_adc #(
  parameter PARAMETER_FILE = "",  // else +parameters=PATH
  parameter int    SEED = 1              // else +seed=N
) (
  input  logic       CLK,
  input  logic       TRACK,
  input  logic       TOPSW,
  input  logic       HIZ,
  input  logic       CHGEN,              // bootstraps are ideal here, so CHGEN is not used
  input  logic       CMPEN,
  input  logic [8:0] UP,
  input  logic [8:0] DN,
  input  real        VINP,
  input  real        VINN,
  output logic       CMP
);

  localparam int P = 0;
  localparam int N = 1;
  localparam int GROUPS = 10;            // nine switched groups, MSB first, then the dummy
  localparam int DUMMY = 9;

  real vcm, vrefp, vrefm;
  real gain [2];
  real weight [2][GROUPS];
  real offset_v, noise_v;

  real bottom [2][GROUPS];               // bottom-plate levels (V)
  real held [2];                         // sum of w/1024 (b - VCM) at the sampling instant
  logic unknown;                         // a line is x or z, or a group is driven two ways
  integer seed;
  integer comparisons;                   // decisions made so far
  logic decision;                        // the last decision

  // PARAMETER FILE
  // Icarus takes no unpacked or queue ports on subroutines, so the reader works on these. Its
  // string literals read "\r" as a plain r, so white space is matched by code.
  string words [$];
  real values [GROUPS];

  function automatic void split(input string line);
    int start;
    bit blank;
    words.delete();
    start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      blank = i == line.len() || line[i] == 8'd9 || line[i] == 8'd10 || line[i] == 8'd13
              || line[i] == 8'd32;
      if (!blank && start < 0) start = i;
      if (blank && start >= 0) begin
        words.push_back(line.substr(start, i - 1));
        start = -1;
      end
    end
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_number(input string word);
    int i;
    int digits;
    i = 0;
    digits = 0;
    if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
    while (i < word.len() && is_digit(word[i])) begin
      i++;
      digits++;
    end
    if (i < word.len() && word[i] == ".") begin
      i++;
      while (i < word.len() && is_digit(word[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
      i++;
      if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
      digits = 0;
      while (i < word.len() && is_digit(word[i])) begin
        i++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return i == word.len();
  endfunction

  task automatic read_values(input string path, input int number);
    real value;
    if (words.size() != number + 1)
      $fatal(1, "%s: %s takes %0d values, found %0d", path, words[0], number, words.size() - 1);
    for (int i = 0; i < number; i++) begin
      if (!is_number(words[i + 1]) || $sscanf(words[i + 1], "%f", value) != 1)
        $fatal(1, "%s: %s value '%s' is not a number", path, words[0], words[i + 1]);
      values[i] = value;
    end
  endtask

  localparam int KEYS = 10;

  function automatic string key_name(input int index);
    case (index)
      0: return "source";
      1: return "vcm";
      2: return "vrefp";
      3: return "vrefm";
      4: return "gain_p";
      5: return "gain_n";
      6: return "weights_p";
      7: return "weights_n";
      8: return "offset_v";
      9: return "noise_v";
      default: return "";
    endcase
  endfunction

  task automatic read_parameters(input string path);
    integer file;
    string line;
    string key;
    int index;
    int seen [KEYS];

    foreach (seen[i]) seen[i] = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "parameter file '%s' cannot be opened", path);

    while ($fgets(line, file) > 0) begin
      split(line);
      if (words.size() == 0) continue;
      key = words[0];
      if (key[0] == "#") continue;
      index = -1;
      for (int i = 0; i < KEYS; i++) if (key == key_name(i)) index = i;
      if (index < 0) $fatal(1, "%s: unknown key %s", path, key);
      if (seen[index] > 0) $fatal(1, "%s: key %s is given twice", path, key);
      seen[index] = 1;

      case (index)
        1: begin read_values(path, 1); vcm = values[0]; end
        2: begin read_values(path, 1); vrefp = values[0]; end
        3: begin read_values(path, 1); vrefm = values[0]; end
        4: begin read_values(path, 1); gain[P] = values[0]; end
        5: begin read_values(path, 1); gain[N] = values[0]; end
        6: begin
          read_values(path, GROUPS);
          for (int k = 0; k < GROUPS; k++) weight[P][k] = values[k];
        end
        7: begin
          read_values(path, GROUPS);
          for (int k = 0; k < GROUPS; k++) weight[N][k] = values[k];
        end
        8: begin read_values(path, 1); offset_v = values[0]; end
        9: begin read_values(path, 1); noise_v = values[0]; end
        default: if (words.size() < 2) $fatal(1, "%s: source is empty", path);
      endcase
    end
    $fclose(file);

    for (int i = 0; i < KEYS; i++)
      if (seen[i] == 0) $fatal(1, "%s: key %s is missing", path, key_name(i));

    // same limits as the Python model's reader
    for (int s = P; s <= N; s++) begin
      real total;
      total = 0.0;
      for (int k = 0; k < GROUPS; k++) total += weight[s][k];
      if (total - 1024.0 > 1024.0e-6 || 1024.0 - total > 1024.0e-6)
        $fatal(1, "%s: weights_%s sum to %f, not 1024", path, s == P ? "p" : "n", total);
    end
    if (gain[P] <= 0.0 || gain[N] <= 0.0) $fatal(1, "%s: both gains must be positive", path);
    if (!(vrefm < vcm && vcm < vrefp)) $fatal(1, "%s: the references must lie either side of vcm", path);
    if (noise_v < 0.0) $fatal(1, "%s: noise_v must not be negative", path);
  endtask

  initial begin
    string path;
    path = PARAMETER_FILE;
    if (path == "" && !$value$plusargs("parameters=%s", path))
      $fatal(1, "kaistep_adc: no parameter file (+parameters=PATH)");
    read_parameters(path);
    if (!$value$plusargs("seed=%d", seed)) seed = SEED;
  end

  // BOTTOM PLATES
  function automatic real driven(input int side, input logic up, input logic dn);
    logic to_vrefp, to_vrefm;
    to_vrefp = side == P ? up : dn;
    to_vrefm = side == P ? dn : up;
    if (to_vrefp) return vrefp;
    if (to_vrefm) return vrefm;
    return vcm;
  endfunction

  // With HIZ and TRACK both high a bottom plate follows its input, and with HIZ high and TRACK low
  // it floats at its last level. HIZ low with TRACK high would short a driver to the input, and
  // UP with DN both high would short VREFP to VREFM, so either makes the decision unknown.
  // $isunknown reads 1 on known ports in Icarus 13, so unknown lines are found by reduction.
  always @(HIZ or TRACK or UP or DN or VINP or VINN) begin
    unknown = (^{HIZ, TRACK, UP, DN}) === 1'bx || (UP & DN) != 9'd0 || (!HIZ && TRACK);
    for (int k = 0; k < GROUPS; k++) begin
      if (HIZ && TRACK) begin
        bottom[P][k] = VINP;
        bottom[N][k] = VINN;
      end else if (!HIZ) begin
        bottom[P][k] = k == DUMMY ? vcm : driven(P, UP[8 - k], DN[8 - k]);
        bottom[N][k] = k == DUMMY ? vcm : driven(N, UP[8 - k], DN[8 - k]);
      end
    end
  end

  // TOP PLATES
  function automatic real array_sum(input int side);
    real sum;
    sum = 0.0;
    for (int k = 0; k < GROUPS; k++) sum += weight[side][k] / 1024.0 * (bottom[side][k] - vcm);
    return sum;
  endfunction

  always @(negedge TOPSW) begin
    held[P] = array_sum(P);
    held[N] = array_sum(N);
  end

  // top_s = G_s * (-(VIN_s - VCM) + sum_k w[s][k]/1024 * (b[s][k] - VCM))
  function automatic real top(input int side);
    return TOPSW ? 0.0 : gain[side] * (-held[side] + array_sum(side));
  endfunction

  // COMPARATOR
  // d = 1 if (top_N - top_P) - G*offset_v + G*noise_v*z > 0, with z drawn per comparison
  initial begin
    CMP = 1'b0;
    decision = 1'b0;
    comparisons = 0;
    held[P] = 0.0;
    held[N] = 0.0;
  end

  always @(negedge CLK) begin
    real g, z;
    if (CMPEN === 1'b1) begin
      g = (gain[P] + gain[N]) / 2.0;
      z = $dist_normal(seed, 0, 1000000) / 1.0e6;
      if (unknown || (TOPSW !== 1'b0 && TOPSW !== 1'b1))
        decision = 1'bx;
      else
        decision = (top(N) - top(P)) - g * offset_v + g * noise_v * z > 0.0;
      comparisons = comparisons + 1;
      CMP <= decision;
    end else if (CMPEN !== 1'b0) begin
      decision = 1'bx;
      CMP <= 1'bx;
    end
  end

endmodule
