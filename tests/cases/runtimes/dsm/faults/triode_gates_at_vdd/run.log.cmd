cd /tmp/copy && /opt/signoff/bin/signoff run signoff/dsm.toml --only =spec --out run -j 1 --seed 0
