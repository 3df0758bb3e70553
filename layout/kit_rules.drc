# Two lvtn rules that the kit's KLayout deck (sky130A_mr.drc, release 2024.2.11_01.09) does not check,
# written from the SkyWater SKY130 periphery rules, section lvtn. bazinj.layout_rules runs this
# deck and reads its report: klayout -b -r layout/kit_rules.drc -rd input=GDS -rd report=LYRDB
#
# The exemption inside UHVI is not made: the macro draws no UHVI, so every gate is checked.

source($input)
report("bazinj kit rules", $report)

diff = polygons(65, 20)
poly = polygons(66, 20)
lvtn = polygons(125, 44)

gate = poly & diff
marked = gate.inside(lvtn)
unmarked = gate.not_interacting(lvtn)

# the runner refuses a layout with no gate, where every rule would read zero
puts "gates checked: #{gate.count}"

# lvtn.3a: min spacing of lvtn to a gate that it does not mark, 0.18 um
lvtn.separation(unmarked, 0.18, euclidian).output("lvtn.3a", "lvtn.3a: min. space of lvtn to a gate it does not mark: 0.18 um")

# lvtn.4b: min enclosure of a gate by lvtn, 0.18 um
marked.enclosed(lvtn, 0.18, euclidian).output("lvtn.4b", "lvtn.4b: min. enclosure of a gate by lvtn: 0.18 um")

# a gate that an lvtn edge crosses or touches breaks both rules at zero distance
gate.not_inside(lvtn).interacting(lvtn).output("lvtn.3a.4b", "lvtn.3a and lvtn.4b: gate partly under lvtn, or touching it")
