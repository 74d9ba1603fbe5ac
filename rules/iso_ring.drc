require File.join(File.dirname(File.expand_path(__FILE__)), "kw_common.rb")

input_path = kw_need("input")
report_path = kw_report_path
lyp = kw_layer_table($layers.to_s.empty? ? kw_default_layers : $layers)
tpl = kw_read_template($template.to_s.empty? ? kw_default_template : $template)
wall = kw_value(tpl, "ring", "wall")
supply = $supply.to_s.empty? ? "VDD" : $supply
rails = ($rails.to_s.empty? ? "VDD,VSS" : $rails).split(",")

File.file?(input_path) or raise "layout #{input_path} not found"
$topcell.to_s.empty? ? source(input_path) : source(input_path, $topcell)
flat

# LAYERS
nwell = kw_layer(lyp, "NWell.drawing")
nbulay = kw_layer(lyp, "nBuLay.drawing")
activ = kw_layer(lyp, "Activ.drawing")
psd = kw_layer(lyp, "pSD.drawing")
cont = kw_layer(lyp, "Cont.drawing")
metals = (1..5).map { |i| kw_layer(lyp, "Metal#{i}.drawing") }
vias = (1..4).map { |i| kw_layer(lyp, "Via#{i}.drawing") }
texts = (1..5).map { |i| kw_text(lyp, "Metal#{i}.text") }

# DERIVED
pregion = nbulay - nwell
wells = pregion.interacting(activ)
wells.is_empty? and raise "no isolated p-well in #{input_path}: wrong layer map, or not a layout of these cells"
report("kauri-wells iso_ring", report_path)
ring = nwell & nbulay
ptie = activ & psd & pregion
ntie = (activ - psd) & nwell

# CONNECTIVITY
connect(pregion, ptie)
connect(nwell, ntie)
connect(ptie, cont)
connect(ntie, cont)
connect(cont, metals[0])
vias.each_with_index do |v, i|
  connect(metals[i], v)
  connect(v, metals[i + 1])
end
metals.each_with_index { |m, i| connect(m, texts[i]) }
netlist
l2n = l2n_data

def kw_names(l2n, layer, poly)
  net = l2n.probe_net(layer.data, kw_inside_point(poly))
  net ? net.name.to_s.split(",").reject(&:empty?).uniq.sort : []
end

log("Executing rule KW.ring.a")
# the wall around each well, and between two wells (a size would reach across into the other)
thin = (wells.sized(wall) - wells) - ring
thin += wells.isolated(wall).polygons
thin.output("KW.ring.a", "KW.ring.a : Isolated p-well not enclosed by NWell and nBuLay #{wall} um wide")
thin.forget

log("Executing rule KW.ring.b")
untied = polygon_layer
nwell.interacting(wells.sized(1.dbu)).data.each do |poly|
  names = kw_names(l2n, nwell, poly)
  next if names.include?(supply)
  puts "KW.ring.b: ring at #{kw_um(kw_inside_point(poly), dbu)} reaches #{names.empty? ? 'no label' : names.join(', ')}"
  untied.insert(poly)
end
untied.output("KW.ring.b", "KW.ring.b : Isolation ring without an N+ tie to #{supply}")

log("Executing rule KW.ring.c")
open_wells = wells.interacting(wells.sized(1.dbu) - nbulay)
open_wells.output("KW.ring.c", "KW.ring.c : Isolated p-well reaching the edge of its nBuLay (open ring)")

log("Executing rule KW.body.a")
bodies = polygon_layer
wells.data.each do |poly|
  names = kw_names(l2n, pregion, poly)
  next if names.size == 1 && !rails.include?(names[0])
  puts "KW.body.a: p-well at #{kw_um(kw_inside_point(poly), dbu)} reaches #{names.empty? ? 'no body net' : 'nets ' + names.join(', ')}"
  bodies.insert(poly)
end
bodies.output("KW.body.a", "KW.body.a : Isolated p-well not on exactly one body net, or on a rail (#{rails.join(", ")})")
