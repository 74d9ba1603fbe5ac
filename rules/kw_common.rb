# Shared by the kauri-wells decks: inputs, the kit's layer numbers and the cell template.

# KLayout resolves a relative report path against the layout's folder; resolve it here instead
def kw_report_path
  path = File.expand_path(kw_need("report"))
  File.directory?(File.dirname(path)) or raise "folder of report #{path} not found"
  path
end

def kw_need(name)
  value = eval("$#{name}")
  (value.nil? || value.to_s.empty?) and raise "missing -rd #{name}=..."
  value.to_s
end

def kw_layer_table(path)
  File.file?(path) or raise "layer map #{path} not found"
  table = {}
  File.read(path, encoding: "utf-8").scan(%r{<name>([^<]+)</name>\s*<source>(\d+)/(\d+)}) do |n, l, d|
    table[n] ||= [l.to_i, d.to_i]
  end
  table.empty? and raise "layer map #{path} holds no layers"
  table
end

def kw_default_layers
  root = ENV["PDK_ROOT"]
  (root.nil? || root.empty?) and raise "no layer map: give -rd layers=FILE or set PDK_ROOT"
  File.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
end

# The template is flat TOML: [section] lines and key = number, "string" or true/false.
def kw_read_template(path)
  File.file?(path) or raise "template #{path} not found"
  data = {}
  section = nil
  File.readlines(path, encoding: "utf-8").each_with_index do |line, i|
    text = line.sub(/#.*$/, "").strip
    next if text.empty?
    if text =~ /\A\[([A-Za-z_]\w*)\]\z/
      section = data[$1] = {}
    elsif section && text =~ /\A([A-Za-z_]\w*)\s*=\s*(.+)\z/
      key, raw = $1, $2.strip
      section[key] =
        case raw
        when /\A-?\d+\z/ then raw.to_i
        when /\A-?\d+\.\d*(?:[eE][-+]?\d+)?\z/ then raw.to_f
        when /\A"([^"]*)"\z/ then $1
        when "true" then true
        when "false" then false
        else raise "template #{path} line #{i + 1} not read: #{line.strip}"
        end
    else
      raise "template #{path} line #{i + 1} not read: #{line.strip}"
    end
  end
  data
end

def kw_value(tpl, section, key)
  (tpl[section] && tpl[section].key?(key)) or raise "template key #{section}.#{key} is missing"
  tpl[section][key]
end

def kw_um(point, dbu)
  "(#{(point.x * dbu).round(3)}, #{(point.y * dbu).round(3)}) um"
end

# A point inside a polygon, for probing its net
def kw_inside_point(poly)
  piece = poly.decompose_convex.first
  b = piece.bbox
  c = RBA::Point::new((b.left + b.right) / 2, (b.bottom + b.top) / 2)
  return c if piece.inside?(c)
  piece.each_point_hull { |p| return p }
end

def kw_default_template
  File.join(File.dirname(File.expand_path(__FILE__)), "..", "template", "kw_template.toml")
end

# Layers by the kit's names; these run inside the DRC engine
def kw_layer(lyp, name)
  lyp.key?(name) or raise "layer #{name} is not in the layer map"
  input(*lyp[name])
end

def kw_text(lyp, name)
  lyp.key?(name) or raise "layer #{name} is not in the layer map"
  labels(*lyp[name])
end

# Rule values by the kit's key (V1_a), from its rule table
def kw_kit_rules(path = nil)
  if path.nil? || path.empty?
    root = ENV["PDK_ROOT"]
    (root.nil? || root.empty?) and raise "no rule table: give -rd rules=FILE or set PDK_ROOT"
    path = File.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
  end
  File.file?(path) or raise "rule table #{path} not found"
  require "json"
  begin
    JSON.parse(File.read(path, encoding: "utf-8")).fetch("drc_rules")
  rescue JSON::ParserError, KeyError => e
    raise "rule table #{path} not read: #{e.message}"
  end
end

def kw_rule(rules, key)
  rules[key].is_a?(Numeric) or raise "rule #{key} is not in the kit's rule table"
  rules[key]
end
