# not_utf8.toml -- Latin-1 bytes, not UTF-8
kit = "skyé130"
