<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>cellstickrouter PCell library</description>
 <version/>
 <category>pymacros</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>true</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name/>
 <menu-path/>
 <interpreter>python</interpreter>
 <dsl-interpreter-name/>
 <text>
# Registers the `cellstickrouter` PCell library when KLAYOUT_PATH contains the repository's pcells/.
import os
for _d in os.environ.get("KLAYOUT_PATH", "").split(os.pathsep):
    _s = os.path.join(_d, "csr_library.py")
    if _d and os.path.isfile(_s):
        with open(_s) as _f:
            exec(compile(_f.read(), _s, "exec"), {"__file__": _s, "__name__": "csr_library"})
        break
</text>
</klayout-macro>
