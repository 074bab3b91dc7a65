<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>Guard ring of every deep n-well: a closed p+ tap ring tied to VSS</description>
 <version/>
 <category>drc</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>false</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name>drc_scripts</group-name>
 <menu-path>tools_menu.drc.end</menu-path>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>
 <text><![CDATA[
# usage: klayout -b -r guard_ring.lydrc -rd gds=FILE -rd top=CELL

# project rules in um.  The width is licon.1 (0.17) with the licon.7 tap
# enclosure (0.12) on both sides, so the ring holds a contact row along its
# length.  The clearance is nwell.5 (0.4, n-well over the deep n-well edge)
# plus difftap.11 (0.13, p+ tap to n-well).
min_width = 0.41
min_clearance = 0.53
ground = "VSS"

# search limits in um
reach = 20.0
widest_gap = 10.0

say = lambda do |line|
  puts line
  $stdout.flush
end

stop = lambda do |message|
  say.("guard_ring: cannot run: #{message}")
  exit 2
end

begin
  gds = $gds.to_s
  top_name = $top.to_s
  stop.("no layout given (-rd gds=FILE)") if gds.empty?
  stop.("no top cell given (-rd top=CELL)") if top_name.empty?
  stop.("#{gds} does not exist") unless File.exist?(gds)
  stop.("#{gds} is not a readable file") unless File.file?(gds) and File.readable?(gds)

  layout = RBA::Layout.new
  begin
    layout.read(gds)
  rescue StandardError => error
    stop.("#{gds} could not be read (#{error.message.lines.first.to_s.strip})")
  end
  top = layout.cell(top_name)
  stop.("#{gds} has no cell #{top_name}") unless top
  say.("guard_ring: #{gds}, cell #{top_name}")
  say.(format("guard_ring: closed p+ tap ring on %s, at least %.3f um wide and %.3f um clear of the deep n-well",
              ground, min_width, min_clearance))

  # the rule is checked on the flattened cell, so rings and wells may come from any level
  layout.flatten(top.cell_index, -1, true)
  dbu = layout.dbu
  units = lambda { |um| (um / dbu).round }
  microns = lambda { |value| format("%.3f", value * dbu) }
  flat = lambda { |number, datatype| RBA::Region.new(top.begin_shapes_rec(layout.layer(number, datatype))) }

  # layers
  dnwell = flat.(64, 18).merged
  ptap = (flat.(65, 44) & flat.(94, 20)) - dnwell
  ptap = ptap.merged(true, 0)

  # connectivity from the tap up to met5
  l2n = RBA::LayoutToNetlist.new(RBA::RecursiveShapeIterator.new(layout, top, []))
  conductor = lambda { |name, number, datatype| l2n.make_polygon_layer(layout.layer(number, datatype), name) }
  tap_net = conductor.("tap", 65, 44) & conductor.("psdm", 94, 20)
  l2n.register(tap_net, "ptap")
  stack = [
    tap_net,
    conductor.("licon", 66, 44), conductor.("li1", 67, 20), conductor.("mcon", 67, 44),
    conductor.("met1", 68, 20), conductor.("via", 68, 44), conductor.("met2", 69, 20),
    conductor.("via2", 69, 44), conductor.("met3", 70, 20), conductor.("via3", 70, 44),
    conductor.("met4", 71, 20), conductor.("via4", 71, 44), conductor.("met5", 72, 20),
  ]
  stack.each { |layer| l2n.connect(layer) }
  stack.each_cons(2) { |lower, upper| l2n.connect(lower, upper) }
  l2n.extract_netlist

  # ground labels on li1 to met5, each with the metal it names
  labelled = [[2, 67], [4, 68], [6, 69], [8, 70], [10, 71], [12, 72]].map do |index, number|
    texts = RBA::Texts.new(top.begin_shapes_rec(layout.layer(number, 5))).with_text(ground, false)
    [stack[index], texts]
  end

  # geometry
  holes_of = lambda do |polygon|
    (0...polygon.holes).map do |hole|
      points = []
      polygon.each_point_hole(hole) { |point| points << point }
      RBA::Polygon.new(points)
    end
  end

  encloses = lambda do |polygon, well|
    holes_of.(polygon).any? { |hole| (well - RBA::Region.new(hole)).is_empty? }
  end

  any_encloses = lambda do |region, well|
    region.merged(true, 0).each.any? { |polygon| encloses.(polygon, well) }
  end

  # probing at a vertex could miss the tap, so the ring is probed at the
  # middle of its largest trapezoid
  inside = lambda do |polygon|
    piece = polygon.decompose_trapezoids.max_by(&:area)
    points = []
    piece.each_point { |point| points << point }
    RBA::Point.new(points.sum(&:x) / points.size, points.sum(&:y) / points.size)
  end

  on_ground = lambda do |polygon|
    net = l2n.probe_net(tap_net, inside.(polygon))
    net and labelled.any? do |metal, texts|
      !texts.is_empty? and !l2n.shapes_of_net(net, metal, true).interacting(texts).is_empty?
    end
  end

  nearest = lambda do |pairs|
    pairs.each.map(&:distance).min
  end

  # one ring judged against one well: the reasons it fails, empty when it passes
  judge = lambda do |polygon, well|
    ring = RBA::Region.new(polygon)
    reasons = []
    narrow = ring.width_check(units.(min_width))
    unless narrow.is_empty? or any_encloses.(ring - narrow.polygons, well)
      reasons << "too narrow (#{microns.(nearest.(narrow))} um at its narrowest, minimum #{format('%.3f', min_width)} um)"
    end
    close = ring.separation_check(well, units.(min_clearance))
    unless close.is_empty?
      reasons << "too close (#{microns.(nearest.(close))} um from the deep n-well, minimum #{format('%.3f', min_clearance)} um)"
    end
    reasons << "not connected to #{ground} (no #{ground} label on the ring's net)" unless on_ground.(polygon)
    reasons
  end

  clearance_of = lambda do |polygon, well|
    pairs = RBA::Region.new(polygon).separation_check(well, units.(reach))
    pairs.is_empty? ? "over #{format('%.0f', reach)}" : microns.(nearest.(pairs))
  end

  # no closed ring: a gap when closing the nearby p+ tap would close it.  The
  # dilated tap is merged before it shrinks back, because sized leaves
  # separate pieces unmerged and corners that only touch would stay apart.
  closing = lambda { |region, size| region.sized(size).merged.sized(-size) }

  opening = lambda do |well|
    near = ptap.interacting(well.sized(units.(reach)))
    return "no ring (no p+ tap within #{format('%.0f', reach)} um)" if near.is_empty?
    return "gap (the p+ tap around it joins only at a corner)" if near.merged(false, 0).each.any? { |polygon| encloses.(polygon, well) }
    high = units.(widest_gap / 2)
    return "no ring (no p+ tap encloses it)" unless any_encloses.(closing.(near, high), well)
    low = 0
    while high - low > 1
      middle = (low + high) / 2
      if any_encloses.(closing.(near, middle), well)
        high = middle
      else
        low = middle
      end
    end
    patch = closing.(near, high) - near
    widths = near.space_check(2 * high + 1).each.select do |pair|
      !(RBA::Region.new(pair.polygon(0)) & patch).is_empty?
    end
    if widths.empty?
      "gap (the p+ tap around it closes only when sized by #{microns.(high)} um)"
    else
      "gap (the p+ tap around it is open by #{microns.(widths.map(&:distance).max)} um)"
    end
  end

  wells = dnwell.each.to_a.sort_by { |polygon| [polygon.bbox.bottom, polygon.bbox.left] }
  if wells.empty?
    say.("FAIL  no deep n-well (64/18) in #{top_name}, nothing was checked")
    exit 1
  end

  failures = 0
  wells.each_with_index do |polygon, index|
    well = RBA::Region.new(polygon)
    box = polygon.bbox
    where = "dnwell #{index + 1} (#{microns.(box.left)}, #{microns.(box.bottom)} .. #{microns.(box.right)}, #{microns.(box.top)})"
    rings = ptap.each.select { |candidate| encloses.(candidate, well) }.sort_by { |candidate| candidate.bbox.area }
    verdicts = rings.map { |candidate| [candidate, judge.(candidate, well)] }
    passed = verdicts.find { |candidate, reasons| reasons.empty? }
    if passed
      say.("PASS  #{where}: closed p+ ring on #{ground}, #{clearance_of.(passed[0], well)} um clear")
    elsif verdicts.empty?
      failures += 1
      say.("FAIL  #{where}: #{opening.(well)}")
    else
      failures += 1
      say.("FAIL  #{where}: #{verdicts[0][1].join(', ')}")
    end
  end

  say.("guard_ring: #{wells.size} deep n-well#{wells.size == 1 ? '' : 's'}, #{wells.size - failures} passed, #{failures} failed")
  exit(failures.zero? ? 0 : 1)
rescue StandardError => error
  stop.("#{error.class}: #{error.message.lines.first.to_s.strip}")
end
]]></text>
</klayout-macro>
