require File.join(File.dirname(File.expand_path(__FILE__)), "kw_common.rb")

input_path = kw_need("input")
report_path = kw_report_path
lyp = kw_layer_table($layers.to_s.empty? ? kw_default_layers : $layers)
tpl = kw_read_template($template.to_s.empty? ? kw_default_template : $template)
kit = kw_kit_rules($rules.to_s)
rail_names = ($rails.to_s.empty? ? "VDD,VSS" : $rails).split(",")
body = $body.to_s.empty? ? "VPW" : $body

File.file?(input_path) or raise "layout #{input_path} not found"
$topcell.to_s.empty? ? source(input_path) : source(input_path, $topcell)
flat

# TEMPLATE NUMBERS
track = kw_value(tpl, "grid", "track")
site = kw_value(tpl, "grid", "site")
h = track * kw_value(tpl, "cell", "height_tracks")
rail_layer = kw_value(tpl, "rails", "layer")
rail_w = kw_value(tpl, "rails", "width")
pin_layer = kw_value(tpl, "pins", "layer")
x_grid = kw_value(tpl, "pins", "x_grid")
x_offset = kw_value(tpl, "pins", "x_offset")
wall = kw_value(tpl, "ring", "wall")
is_tap = source.cell_name == kw_value(tpl, "tap", "cell")

# LAYERS
boundary = kw_layer(lyp, "prBoundary.boundary")
rail_metal = kw_layer(lyp, "#{rail_layer}.drawing")
rail_text = kw_text(lyp, "#{rail_layer}.text")
pins = kw_layer(lyp, "#{pin_layer}.pin")
pin_text = kw_text(lyp, "#{pin_layer}.text")

box = lambda { |x0, y0, x1, y1| polygon_layer.tap { |l| l.insert(RBA::DBox::new(x0, y0, x1, y1)) } }
boundary.is_empty? and raise "no prBoundary in #{input_path}: wrong layer map, or not a cell layout"
report("kauri-wells template", report_path)

log("Executing rule KW.tpl.a")
b = boundary.bbox
sites = [(b.width / site).round, 1].max
outline = box.call(0, 0, sites * site, h)
(boundary ^ outline).output("KW.tpl.a", "KW.tpl.a : Cell outline not at the origin, #{h.round(3)} um high and a multiple of the #{site} um site")
w = sites * site

log("Executing rule KW.tpl.b")
vss = box.call(0, -rail_w / 2, w, rail_w / 2)
vdd = box.call(0, h - rail_w / 2, w, h + rail_w / 2)
bad = (vss - rail_metal) + (vdd - rail_metal)
[[vss, rail_names[1]], [vdd, rail_names[0]]].each do |rail, name|
  labelled = rail_metal.interacting(rail).interacting(rail_text.texts(name))
  bad += rail if labelled.is_empty?
end
bad += (rail_metal - outline) - vss - vdd
bad.output("KW.tpl.b", "KW.tpl.b : Rails not on #{rail_layer}, #{rail_w} um wide, centred on the cell's lower (#{rail_names[1]}) and upper (#{rail_names[0]}) edges")

log("Executing rule KW.tpl.c")
# a pin must hold a Via1 with its Metal1 enclosure (V1.c at two sides, V1.c1 at the ends) centred
# on an x of the pin grid, the ends along x or along y
signal = pin_text
(rail_names + [body]).each { |n| signal = signal.texts_not(n) }
signal_pins = pins.interacting(signal)
side = kw_rule(kit, "V1_a") / 2 + kw_rule(kit, "V1_c")
ends = kw_rule(kit, "V1_a") / 2 + kw_rule(kit, "V1_c1")
lines = RBA::Edges::new
k = 0
while (x = x_offset + k * x_grid) < w
  lines.insert(RBA::DEdge::new(x, -h, x, 2 * h).to_itype(dbu))
  k += 1
end
held = polygon_layer
signal_pins.data.each do |pin|
  one = RBA::Region::new(pin)
  room = one.sized((-side / dbu).round, (-ends / dbu).round) + one.sized((-ends / dbu).round, (-side / dbu).round)
  held.insert(pin) unless room.interacting(lines).is_empty?
end
(signal_pins - held).output("KW.tpl.c", "KW.tpl.c : Signal pin without room for a Via1 on an x of the pin grid (#{x_offset} + k x #{x_grid} um)")

log("Executing rule KW.tpl.d")
bands = {
  "NWell.drawing" => [[-wall / 2, wall / 2], [kw_value(tpl, "bands", "nwell_bottom"), kw_value(tpl, "bands", "nwell_top")]],
  "pSD.drawing" => is_tap ? [] : [[kw_value(tpl, "bands", "psd_bottom"), kw_value(tpl, "bands", "psd_top")]],
  "nBuLay.drawing" => [[kw_value(tpl, "ring", "nbulay_bottom"), h]],
  "ThickGateOx.drawing" => [[kw_value(tpl, "ring", "tgo_bottom"), kw_value(tpl, "ring", "tgo_top")]],
  "#{rail_layer}.drawing" => [[-rail_w / 2, rail_w / 2], [h - rail_w / 2, h + rail_w / 2]],
}
bands["DigiBnd.drawing"] = bands["ThickGateOx.drawing"] if kw_value(tpl, "cell", "digibnd")
edges = polygon_layer
[0.0, w - dbu].each do |x|
  strip = box.call(x, -2 * h, x + dbu, 3 * h)
  bands.each do |name, spans|
    want = polygon_layer
    spans.each { |y0, y1| want.insert(RBA::DBox::new(x, y0, x + dbu, y1)) }
    edges += (kw_layer(lyp, name) & strip) ^ want
  end
end
edges.output("KW.tpl.d", "KW.tpl.d : NWell, pSD, nBuLay, ThickGateOx, DigiBnd or rails at the cell's sides not as the template's bands")
