# Schematic picture: xschem draws the SVG, KLayout's Qt renders it to PNG (see make schematic-png).
import os
import re
import subprocess

import pya

SCALE = 0.8
MIN_WIDTH, MAX_WIDTH = 1400, 3200
MARGIN = 60

# The kit's capacitor symbols print C through ev, which fails on SI suffixes (18.2u) and then
# shows the whole formula, so the picture gets an ev that reads them.
EV = r'''proc ev {args} {
  set expression [join $args]
  foreach {suffix scale} {f e-15 p e-12 n e-9 u e-6} {
    regsub -all "(\\d)$suffix\\y" $expression "\\1$scale" expression
  }
  if {[catch {expr $expression} value]} {return $args}
  if {abs($value) < 1e-12} {return [format %.3gf [expr {$value * 1e15}]]}
  if {abs($value) < 1e-9} {return [format %.3gp [expr {$value * 1e12}]]}
  return [format %.3g $value]
}'''


def extent(path):
    """Box around wires, instances and texts, with a rough width per character of text."""
    source = open(path).read()
    xs, ys = [], []
    for m in re.finditer(r'^N (\S+) (\S+) (\S+) (\S+) ', source, re.M):
        x1, y1, x2, y2 = map(float, m.groups())
        xs += [x1, x2]
        ys += [y1, y2]
    for m in re.finditer(r'^C \{[^}]*\} (\S+) (\S+) ', source, re.M):
        x, y = map(float, m.groups())
        xs += [x - 60, x + 90]
        ys += [y - 50, y + 50]
    for m in re.finditer(r'^T \{(.*?)\} (\S+) (\S+) \S+ \S+ (\S+) ', source, re.M | re.S):
        rows = m.group(1).split('\n')
        x, y, size = float(m.group(2)), float(m.group(3)), float(m.group(4))
        xs += [x, x + 31 * size * max(len(row) for row in rows)]
        ys += [y, y + 60 * size * len(rows)]
    if not xs:
        raise RuntimeError(f'{path}: nothing to draw')
    return min(xs) - MARGIN, min(ys) - MARGIN, max(xs) + MARGIN, max(ys) + MARGIN


def draw(sch, png, rc, work):
    x1, y1, x2, y2 = extent(sch)
    width = int(min(MAX_WIDTH, max(MIN_WIDTH, SCALE * (x2 - x1))))
    height = int(width * (y2 - y1) / (x2 - x1))
    os.makedirs(work, exist_ok=True)
    os.makedirs(os.path.expanduser('~/.xschem'), exist_ok=True)
    svg = os.path.join(work, os.path.basename(sch).replace('.sch', '.svg'))
    if os.path.exists(svg):
        os.remove(svg)
    command = EV + f'; xschem print svg {svg} {width} {height} {x1} {y1} {x2} {y2}'
    subprocess.run(['xschem', '-q', '-x', '--no_x', '--rcfile', rc, '--tcl', 'set dark_colorscheme 0',
                    '--command', command, sch], check=True, stdout=subprocess.DEVNULL)
    if not os.path.exists(svg):
        raise RuntimeError(f'xschem wrote no {svg}')

    # drop texts that still hold an unevaluated expression (the rppd value)
    drawing = open(svg).read()
    drawing = re.sub(r'<text[^>]*>[^<]*@[^<]*</text>\n?', '', drawing)
    open(svg, 'w').write(drawing)

    renderer = pya.QSvgRenderer(svg)
    if not renderer.isValid():
        raise RuntimeError(f'{svg}: not a valid SVG')
    image = pya.QImage(width, height, pya.QImage.Format_RGB32)
    image.fill(0xffffff)
    painter = pya.QPainter(image)
    painter.setRenderHint(pya.QPainter.Antialiasing, True)
    painter.setRenderHint(pya.QPainter.TextAntialiasing, True)
    renderer.render(painter)
    painter.end()

    # an indexed palette keeps the file small
    small = image.convertToFormat(pya.QImage.Format_Indexed8, pya.Qt.ThresholdDither)
    if not small.save(png, 'PNG'):
        raise RuntimeError(f'cannot write {png}')


draw(sch, png, rc, work)  # noqa: F821, the names come from klayout -rd
