import sys

import klayout.lay as lay


def main(layout, picture, width=900, height=640):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(layout, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
