if $top_cell
  source($input, $top_cell)
else
  source($input)
end
report("carrel own rules: poly.9, capm.10", $report)
flat

# LAYERS
# li and met1 take every datatype but 5 (label) and 44 (via), so pins count as metal.
nwell = polygons(64, 20)
diff = polygons(65, 20)
tap = polygons(65, 44)
poly = polygons(66, 20)
poly_rs = polygons(66, 13)
rpm = polygons(86, 20)
urpm = polygons(79, 20)
li = polygons("67/0-4,6-43,45-*")
m1 = polygons("68/0-4,6-43,45-*")
capm = polygons(89, 44)
difftap = diff + tap

# POLY.9
# The check is transparent because every resistor is also poly, and with KLayout's default
# shielding its own edges hide the poly and diff beside it (a 280 nm space gives no marker).
poly.and(rpm.or(urpm).or(poly_rs)).separation(poly.or(difftap), 0.48, euclidian, transparent).polygons.without_area(0)
  .output("poly.9", "poly.9 : min. poly resistor spacing to poly or diff/tap : 0.48um")

# CAPM.10
# Every layer reports to the one category, so they share its description.
[nwell, diff, tap, poly, li, m1].each do |layer|
  capm.and(layer).edges.not(capm.edges).output("capm.10", "capm.10 : capm must not straddle nwell, diff, tap, poly, li or m1")
end
