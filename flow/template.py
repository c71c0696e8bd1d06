"""Read the row template (tech/template.tcl) so Python helpers share its numbers."""
import os, re
_T = os.path.join(os.path.dirname(__file__), '..', 'tech', 'template.tcl')

def load():
    t = {}
    for m in re.finditer(r'^\s*variable\s+(\w+)\s+([-0-9.]+|\w+)\b', open(_T).read(), re.M):
        v = m.group(2)
        try:
            v = float(v)
        except ValueError:
            pass
        t[m.group(1)] = v
    return t
