function bad(message) {
  printf "char/sweep: %s line %d: %s\n", data, NR, message > "/dev/stderr"
  failed = 1
  exit 1
}

BEGIN {
  nl = split(lengths, length_of, " ")
  nb = split(bodies, body_of, " ")
  nd = split(drains, drain_of, " ")
  steps = int(stop / step + 0.5) + 1
  fields = 3 + 13 * nl
  number = "^[-+]?([0-9]+\\.?[0-9]*|\\.[0-9]+)([eE][-+]?[0-9]+)?$"
}

{
  if (NF != fields)
    bad("has " NF " fields, not " fields)
  for (f = 1; f <= NF; f++)
    if ($f !~ number)
      bad("field " f " (" $f ") is not a number")

  # position in the sweep order vsb, vds, vgs
  j = (NR - 1) % steps
  d = int((NR - 1) / steps) % nd + 1
  b = int((NR - 1) / (steps * nd)) + 1
  if (b > nb)
    bad("is past the last sweep")
  if (abs($1 - sign * j * step) > 1e-6)
    bad("vg " $1 " is not step " j)
  if (abs($2 - sign * drain_of[d]) > 1e-6)
    bad("vd " $2 " is not " sign * drain_of[d])
  if (abs($3 + sign * body_of[b]) > 1e-6)
    bad("vb " $3 " is not " -sign * body_of[b])

  for (l = 1; l <= nl; l++) {
    base = 3 + 13 * (l - 1)
    ids = $(base + 1); gm = $(base + 2); gds = $(base + 3)
    cgg = $(base + 4); cgs = $(base + 5); cgd = $(base + 6)
    cgsol = $(base + 7); cgdol = $(base + 8); cjd = $(base + 9); cgbov = $(base + 10)
    fringe[l] = $(base + 11); drain_fringe[l] = $(base + 12); cdg = $(base + 13)
    if (ids <= 0)
      bad("drain current " ids " of l " length_of[l] " is not positive")
    row[l, NR] = sprintf("%s %s %s %g %.5g %.5g %.5g %.5g %.5g %.5g %.5g %.5g", \
      length_of[l], body_of[b], drain_of[d], j * step, ids / width, gm / ids, gds / ids, \
      (cgg + cgsol + cgdol + cgbov) / width, (cgs + cgsol) / width, (cgd + cgdol) / width, cdg / width, cjd / width)
    overlap[l] = cgbov
  }
}

END {
  if (failed)
    exit 1
  if (NR != steps * nd * nb) {
    printf "char/sweep: %s has %d lines, not %d\n", data, NR, steps * nd * nb > "/dev/stderr"
    exit 1
  }
  per_finger("cgbov_f", overlap)
  per_finger("cfr_f", fringe)
  per_finger("cfrd_f", drain_fringe)
  for (l = 1; l <= nl; l++)
    for (k = 1; k <= NR; k++)
      print row[l, k]
}

function per_finger(name, value,    line, l) {
  line = "# " name
  for (l = 1; l <= nl; l++)
    line = line sprintf(" %s %.5g", length_of[l], value[l])
  print line
}

function abs(x) {
  return x < 0 ? -x : x
}
