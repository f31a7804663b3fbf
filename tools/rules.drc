# LU.b and wide-metal spacing, measured on each GDS that $list names

# Rules and layers follow the SG13G2 Layout Rules: section 4.2 for the
# derived layers, 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f), 5.25 (TM2.bR) and
# 7.2.2 (LU.b), with the layer numbers of the layer table in section 2.
# Only the drawing purpose of each metal is measured.

verbose(false)

LU_REACH = 20.0
LU_SIDES = 256

# name, layer, width above which a line is wide, run above which the rule
# applies, space
WIDE_RULES = [
  ["M1.e", 8, 0.3, 1.0, 0.22], ["M1.f", 8, 10.0, 10.0, 0.6],
  ["M2.e", 10, 0.39, 1.0, 0.24], ["M2.f", 10, 10.0, 10.0, 0.6],
  ["M3.e", 30, 0.39, 1.0, 0.24], ["M3.f", 30, 10.0, 10.0, 0.6],
  ["M4.e", 50, 0.39, 1.0, 0.24], ["M4.f", 50, 10.0, 10.0, 0.6],
  ["M5.e", 67, 0.39, 1.0, 0.24], ["M5.f", 67, 10.0, 10.0, 0.6],
  ["TM2.bR", 134, 5.0, 50.0, 5.0]
]

def to_dbu(value, dbu)
  (value / dbu).round
end

# Polygon with its corners on the circle, so the reach is never overstated
def disk(radius)
  points = (0...LU_SIDES).map do |k|
    angle = 2.0 * Math::PI * k / LU_SIDES
    RBA::Point.new((radius * Math.cos(angle)).truncate, (radius * Math.sin(angle)).truncate)
  end
  RBA::Polygon.new(points)
end

def lu_b(dbu)
  activ = input(1, 0).data
  psd = input(14, 0).data
  nsd = input(7, 0).data
  nsd_block = input(7, 21).data
  nwell = input(31, 0).data
  pwell = input(46, 0).data
  pwell_block = input(46, 21).data

  n_active = (activ - psd - nsd_block) + (activ & nsd)
  p_active = activ & psd
  n_in_pwell = (n_active - nwell - pwell_block) + (n_active & pwell)
  ties = (p_active - nwell - pwell_block) + (p_active & pwell)

  return n_in_pwell.merged.count if ties.is_empty?
  reach = ties.merged.minkowski_sum(disk(to_dbu(LU_REACH, dbu)))
  (n_in_pwell - reach).merged.count
end

# A pair of facing edges closer than the space over a run above the limit
# counts where the part of either edge on a wide line is also longer than
# the run. Lines wider than the limit are what survives shrinking by half of
# it and growing back. Space includes notches.
def wide_space(layer, width, run, space, dbu, exempt)
  metal = input(layer, 0).data.merged
  half = to_dbu(width / 2.0, dbu)
  wide = metal.sized(-half).sized(half) & metal
  return 0 if wide.is_empty?
  wide_edges = wide.edges & metal.edges
  run_dbu = to_dbu(run, dbu)
  pairs = metal.space_check(to_dbu(space, dbu), false, RBA::Region::Projection, nil, run_dbu + 1, nil)
  markers = RBA::Region.new
  pairs.each do |pair|
    on_wide = [pair.first, pair.second].any? do |edge|
      (RBA::Edges.new(edge) & wide_edges).length > run_dbu
    end
    markers.insert(pair.polygon(0)) if on_wide
  end
  markers = markers.merged
  markers = markers.not_inside(exempt) if exempt
  markers.count
end

paths = File.readlines($list).map(&:strip).reject(&:empty?)
raise "no GDS listed in #{$list}" if paths.empty?

File.open($report, "w") do |out|
  paths.each do |path|
    source(path)
    dbu = source.layout.dbu
    out.puts "file #{path}"
    out.puts "LU.b #{lu_b(dbu)}"
    inductor = input(27, 0).data
    WIDE_RULES.each do |name, layer, width, run, space|
      exempt = name == "TM2.bR" ? inductor : nil
      out.puts "#{name} #{wide_space(layer, width, run, space, dbu, exempt)}"
    end
    out.puts "done #{path}"
  end
  out.puts "end #{paths.size}"
end
