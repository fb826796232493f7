import macro
import stimulus

macro.run("decode", lambda: macro.read_back("decode", stimulus.decode()))
