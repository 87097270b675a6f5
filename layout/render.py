import sys, klayout.lay as lay, klayout.db as db
gds, png = sys.argv[1], sys.argv[2]
w = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
v = lay.LayoutView()
v.set_config("background-color", "#ffffff")
v.set_config("grid-visible", "false")
v.load_layout(gds, True)
v.max_hier()
v.zoom_fit()
if len(sys.argv) > 4:
    x1,y1,x2,y2 = map(float, sys.argv[4].split(","))
    v.zoom_box(db.DBox(x1,y1,x2,y2))
v.save_image(png, w, w)
