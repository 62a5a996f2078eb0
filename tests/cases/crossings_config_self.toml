include = "tests/cases/crossings_config_self.toml"
name = "self"
