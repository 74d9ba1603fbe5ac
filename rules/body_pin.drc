require File.join(File.dirname(File.expand_path(__FILE__)), "kw_common.rb")

input_path = kw_need("input")
report_path = kw_report_path
lyp = kw_layer_table($layers.to_s.empty? ? kw_default_layers : $layers)
tpl = kw_read_template($template.to_s.empty? ? kw_default_template : $template)
height = kw_value(tpl, "grid", "track") * kw_value(tpl, "cell", "height_tracks")
track_y = kw_value(tpl, "body", "track_y")
track_layer = kw_value(tpl, "body", "track_layer")
body = $body.to_s.empty? ? "VPW" : $body
rails = ($rails.to_s.empty? ? "VDD,VSS" : $rails).split(",")

File.file?(input_path) or raise "layout #{input_path} not found"
$topcell.to_s.empty? ? source(input_path) : source(input_path, $topcell)
flat

# LAYERS
metals = (1..5).map { |i| kw_layer(lyp, "Metal#{i}.drawing") }
vias = (1..4).map { |i| kw_layer(lyp, "Via#{i}.drawing") }
text_names = (1..5).map { |i| "Metal#{i}.text" }
texts = text_names.map { |n| kw_text(lyp, n) }

ly = source.layout
dbu = ly.dbu
top = source.cell_obj
index = lambda do |name|
  lyp.key?(name) or raise "layer #{name} is not in the layer map"
  ly.find_layer(*lyp[name])
end
boundary_li = index.call("prBoundary.boundary")
pin_li = index.call("#{track_layer}.pin")
drawing_li = index.call("#{track_layer}.drawing")

# a row cell is one template height tall in its own prBoundary
row_cell = {}
is_row = lambda do |cell|
  row_cell.fetch(cell.cell_index) do
    box = boundary_li ? RBA::Region::new(cell.shapes(boundary_li)).bbox : RBA::Box::new
    row_cell[cell.cell_index] = !box.empty? && (box.height * dbu - height).abs < 0.5 * dbu
  end
end
is_body = lambda { |s| s == body || s.start_with?(body + "_") }
# A shape is on the track when bottom + top equals twice track_y in dbu. Box#center would round
# down to a whole dbu and read a shape one dbu too tall as centred.
on_track = lambda { |s| !s.nil? && (s.bbox.bottom + s.bbox.top - 2.0 * track_y / dbu).abs < 0.5 }

log("Executing rule KW.pin.a")
off = polygon_layer
found = 0
text_names.each do |name|
  li = index.call(name)
  next unless li
  it = RBA::RecursiveShapeIterator::new(ly, top, li)
  it.shape_flags = RBA::Shapes::STexts
  while !it.at_end?
    shape = it.shape
    if is_body.call(shape.text_string)
      found += 1
      cell = ly.cell(it.cell_index)
      where = shape.text_pos
      ok = name == "#{track_layer}.text"
      if ok && is_row.call(cell)
        # the pin shape and the drawn metal under the label, both on the track
        probe = RBA::Box::new(where, where)
        pin = pin_li && cell.shapes(pin_li).each_touching(probe).first
        metal = drawing_li && cell.shapes(drawing_li).each_touching(probe).first
        ok = on_track.call(pin) && on_track.call(metal)
        mark = pin ? pin.bbox : (metal ? metal.bbox : probe.enlarged(50))
      else
        mark = RBA::Box::new(where, where).enlarged(50)
      end
      unless ok
        puts "KW.pin.a: #{shape.text_string} pin of #{cell.name} at #{kw_um(where, dbu)} (#{name}) is not a #{track_layer} pin with its drawn #{track_layer} on the body track at y = #{track_y} um"
        off.insert(RBA::Polygon::new(mark).transformed(it.trans))
      end
    end
    it.next
  end
end
found == 0 and raise "no #{body} label in #{input_path}: wrong layer map, or not a layout of these cells"
report("kauri-wells body_pin", report_path)
off.output("KW.pin.a", "KW.pin.a : #{body} pin not on #{track_layer} on the body track (y = #{track_y} um in its cell)")

# CONNECTIVITY
vias.each_with_index do |v, i|
  connect(metals[i], v)
  connect(v, metals[i + 1])
end
metals.each_with_index { |m, i| connect(m, texts[i]) }
nets = netlist
l2n = l2n_data

log("Executing rule KW.pin.b")
shorted = polygon_layer
nets.each_circuit do |circuit|
  circuit.each_net do |net|
    names = net.name.to_s.split(",")
    next unless names.any? { |n| is_body.call(n) } && names.any? { |n| rails.include?(n) }
    puts "KW.pin.b: one net carries #{names.uniq.sort.join(', ')}"
    metals.each { |m| l2n.shapes_of_net(net, m.data, true).each { |p| shorted.insert(p) } }
  end
end
shorted.output("KW.pin.b", "KW.pin.b : #{body} shape touching a shape of #{rails.join(' or ')}")
