# Recipe naming a primitive the library does not have
primitive = "ladder"
name = "ladder_one"
