raise "ring_shield: no input given" unless $input
raise "ring_shield: cannot read #{$input}" unless File.readable?($input)
raise "ring_shield: no report path given" unless $report
# the count has no default, so that a cell whose isolation went missing cannot pass
unless $wells.to_s =~ /\A\d+\z/
  raise "ring_shield: no count of required isolated wells given for #{$input} (-rd wells=N)"
end

source($input)
raise "ring_shield: no top cell in #{$input}" unless source.cell_obj
deep

# tap contacts must sit within this distance of each inner side of the ring
depth = ($depth || "2.0").to_f

# SG13G2 Layout Rules, section 6.5 (nmosi.c, nmosi.d)
active_gap = 0.39
ring_width = 0.62

nbulay = input(32, 0)
nwell = input(31, 0)
activ = input(1, 0)
psd = input(14, 0)
cont = input(6, 0)
gatpoly = input(5, 0)

# ISOLATED P-WELLS
# Magic's LVS passes a ring open on one side, so closure is checked here.
iso = nbulay - nwell
holes = nwell.holes
iso_holes = holes.interacting(iso)

open_ring = iso.not_inside(holes)
uncovered = iso_holes - nbulay
# nBuLay must run on under the ring all round the hole
band = iso_holes.sized(0.1) - iso_holes
short_under_ring = band - nbulay

# RING WIDTH OVER NBULAY
# SG13G2 Layout Rules, section 6.5 (nmosi.d): NWell AND nBuLay must form an
# unbroken ring at least 0.62 wide around the isolated p-well. The band checks
# the full width next to every hole (a narrow ring side or an nBuLay sliver
# under the ring), the width check any neck elsewhere in the ring.
ring = nwell & nbulay
ring_band = iso_holes.sized(ring_width) - iso_holes
band_gap = ring_band - ring
narrow_ring = ring.width(ring_width)

# RING TAPS ON EVERY SIDE
ntap_contacts = cont & (activ - psd) & nwell
# side boxes are cut short at the corners, or they merge into one
sides = iso_holes.edges.extended(:begin => -0.1, :end => -0.1, :out => depth)
uncontacted = sides.not_interacting(ntap_contacts)

# ACTIVE IN THE ISOLATED WELL
# NMOS active is active carrying a gate outside pSD. Where it touches nBuLay it
# must lie inside a closed hole, not on the ring or in open nBuLay. NMOS
# away from nBuLay is a substrate device and is not checked here.
nmos_gates = (activ & gatpoly) - psd
nmos_active = activ.interacting(nmos_gates) - psd
iso_nmos = nmos_active.interacting(nbulay)
nmos_outside = iso_nmos.not_inside(iso_holes)

# every active over nBuLay outside the n-well, body taps included (nmosi.c)
iso_active = (activ & nbulay) - nwell
active_near = iso_active.separation(nwell, active_gap)

# REQUIRED COUNT
required = $wells.to_i
found = iso.count

counts = {
  "ring.open" => open_ring.count,
  "ring.uncovered" => uncovered.count,
  "ring.short_under_ring" => short_under_ring.count,
  "ring.side_uncontacted" => uncontacted.count,
  "ring.band_gap" => band_gap.count,
  "ring.width" => narrow_ring.count,
  "nmos.outside_hole" => nmos_outside.count,
  "active.near_ring" => active_near.count,
  "wells.missing" => [required - found, 0].max,
}

File.open($report, "w") do |file|
  file.puts "input #{$input}"
  file.puts "wells_required #{required}"
  file.puts "isolated_wells #{found}"
  counts.each { |name, count| file.puts "#{name} #{count}" }
end

total = counts.values.sum
raise "ring_shield: #{total} violations in #{$input}, see #{$report}" if total > 0
