import macro
import stimulus

macro.run("wpattern", lambda: macro.read_back("wpattern", stimulus.wpattern()))
