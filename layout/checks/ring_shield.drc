# Isolated-well rings on a built GDS (Magic's LVS passes a ring open on one side).
# klayout -b -r layout/checks/ring_shield.drc -rd input=CELL.gds -rd report=CELL.ring.txt

raise "ring_shield: no input given" unless $input
raise "ring_shield: cannot read #{$input}" unless File.readable?($input)
raise "ring_shield: no report path given" unless $report

source($input)
deep

# tap contacts must sit within this distance of each inner side of the ring
depth = ($depth || "2.0").to_f

nbulay = input(32, 0)
nwell = input(31, 0)
activ = input(1, 0)
psd = input(14, 0)
cont = input(6, 0)

# ISOLATED P-WELLS
iso = nbulay - nwell
holes = nwell.holes
iso_holes = holes.interacting(iso)

open_ring = iso.not_inside(holes)
uncovered = iso_holes - nbulay
# nBuLay must run on under the ring all round the hole
band = iso_holes.sized(0.1) - iso_holes
short_under_ring = band - nbulay

# RING TAPS ON EVERY SIDE
ntap_contacts = cont & (activ - psd) & nwell
# side boxes are cut short at the corners, or they merge into one
sides = iso_holes.edges.extended(:begin => -0.1, :end => -0.1, :out => depth)
uncontacted = sides.not_interacting(ntap_contacts)

counts = {
  "ring.open" => open_ring.count,
  "ring.uncovered" => uncovered.count,
  "ring.short_under_ring" => short_under_ring.count,
  "ring.side_uncontacted" => uncontacted.count,
}

File.open($report, "w") do |file|
  file.puts "input #{$input}"
  file.puts "isolated_wells #{iso.count}"
  counts.each { |name, count| file.puts "#{name} #{count}" }
end

total = counts.values.sum
raise "ring_shield: #{total} violations in #{$input}, see #{$report}" if total > 0
