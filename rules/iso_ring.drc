require File.join(File.dirname(File.expand_path(__FILE__)), "kw_common.rb")

input_path = kw_need("input")
report_path = kw_report_path
lyp = kw_layer_table($layers.to_s.empty? ? kw_default_layers : $layers)
tpl = kw_read_template($template.to_s.empty? ? kw_default_template : $template)
wall = kw_value(tpl, "ring", "wall")
height = kw_value(tpl, "grid", "track") * kw_value(tpl, "cell", "height_tracks")
nwell_bottom = kw_value(tpl, "bands", "nwell_bottom")
supply = $supply.to_s.empty? ? "VDD" : $supply
body = $body.to_s.empty? ? "VPW" : $body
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
gatpoly = kw_layer(lyp, "GatPoly.drawing")
metals = (1..5).map { |i| kw_layer(lyp, "Metal#{i}.drawing") }
vias = (1..4).map { |i| kw_layer(lyp, "Via#{i}.drawing") }
text_names = (1..5).map { |i| "Metal#{i}.text" }
texts = text_names.map { |n| kw_text(lyp, n) }

# ROW BANDS
# Each row cell's NWell band, from nwell_bottom up to its VDD edge in the cell's own coordinates. A
# row cell is one template height tall in its own prBoundary. A block is not, and keeps no band.
ly = source.layout
dbu = ly.dbu
bands = polygon_layer
row_count = 0
lyp.key?("prBoundary.boundary") or raise "layer prBoundary.boundary is not in the layer map"
boundary_li = ly.find_layer(*lyp["prBoundary.boundary"])
if boundary_li
  outline = {}
  it = RBA::RecursiveShapeIterator::new(ly, source.cell_obj, boundary_li)
  while !it.at_end?
    cell = ly.cell(it.cell_index)
    box = outline[it.cell_index] ||= RBA::Region::new(cell.shapes(boundary_li)).bbox
    if (box.height * dbu - height).abs < 0.5 * dbu
      band = RBA::Box::new(box.left, box.bottom + (nwell_bottom / dbu).round, box.right, box.top)
      bands.insert(RBA::Polygon::new(band).transformed(it.trans))
      row_count += 1
    end
    it.next
  end
end
log("#{row_count} row cell outlines")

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

log("Executing rule KW.ring.d")
# The band is the top wall of every well in its row, so a well must not rely on what lies beyond
# the VDD edge (its mirror, another cell, or nothing at a block's edge) to close it.
entered = wells & bands
entered.output("KW.ring.d", "KW.ring.d : Isolated p-well entering a row cell's NWell band (#{nwell_bottom} um up to its VDD edge)")
entered.forget

log("Executing rule KW.body.a")
bodies = polygon_layer
wells.data.each do |poly|
  names = kw_names(l2n, pregion, poly)
  next if names.size == 1 && !rails.include?(names[0])
  puts "KW.body.a: p-well at #{kw_um(kw_inside_point(poly), dbu)} reaches #{names.empty? ? 'no body net' : 'nets ' + names.join(', ')}"
  bodies.insert(poly)
end
bodies.output("KW.body.a", "KW.body.a : Isolated p-well not on exactly one body net, or on a rail (#{rails.join(", ")})")

# BODY PINS
# Every body label (VPW, or VPW_x for a body net of its own) and the cell placed in the top cell
# that holds it, however deep. That cell's extent, not only its prBoundary, is where its NMOS must
# lie in a p-well, and a label of the top cell itself takes in the whole layout.
is_body = lambda { |s| s == body || s.start_with?(body + "_") }
pins = []
scope = polygon_layer
text_names.each_with_index do |name, i|
  lyp.key?(name) or raise "layer #{name} is not in the layer map"
  li = ly.find_layer(*lyp[name])
  next unless li
  it = RBA::RecursiveShapeIterator::new(ly, source.cell_obj, li)
  it.shape_flags = RBA::Shapes::STexts
  while !it.at_end?
    text = it.shape.text_string
    if is_body.call(text)
      cell = ly.cell(it.cell_index)
      placed = it.path.empty? ? source.cell_obj : it.path[0].inst.cell
      where = it.path.empty? ? RBA::ICplxTrans::new : it.path[0].specific_cplx_trans
      scope.data.insert(RBA::Polygon::new(placed.bbox).transformed(where))
      pins << [text, cell.name, it.trans * (RBA::Point::new + it.shape.text_pos), i]
    end
    it.next
  end
end

log("Executing rule KW.body.b")
loose_pins = polygon_layer
judged = {}
pins.each do |text, cell_name, where, i|
  net = l2n.probe_net(metals[i].data, where)
  tied = net && judged.fetch(net.cluster_id) do
    judged[net.cluster_id] = !l2n.shapes_of_net(net, ptie.data, true).is_empty?
  end
  next if tied
  puts "KW.body.b: #{text} pin of #{cell_name} at #{kw_um(where, dbu)} reaches no P+ tie in an isolated p-well"
  loose_pins.insert(RBA::Box::new(where, where).enlarged(50))
end
loose_pins.output("KW.body.b", "KW.body.b : #{body} pin whose net reaches no P+ tie in an isolated p-well")

log("Executing rule KW.body.c")
nmos = (gatpoly & activ) - psd
loose = nmos.interacting(scope).not_inside(wells)
loose.data.each do |poly|
  puts "KW.body.c: NMOS gate at #{kw_um(kw_inside_point(poly), dbu)} outside an isolated p-well"
end
loose.output("KW.body.c", "KW.body.c : NMOS of a cell with a #{body} pin outside an isolated p-well")
