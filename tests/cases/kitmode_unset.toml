include = "signoff/renkit.limits.toml"
[spice]
init = ["unset ngbehavior"]
