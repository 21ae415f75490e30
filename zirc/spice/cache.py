import hashlib
import json
import sqlite3
from pathlib import Path

from zirc.kit import ROOT

DEFAULT = ROOT / "build" / "cache" / "runs.sqlite"


def key(deck_key, point, measure, version):
    blob = json.dumps([deck_key, point, measure, version], sort_keys=True)
    return hashlib.sha256(blob.encode()).hexdigest()


class Cache:
    def __init__(self, path=DEFAULT):
        self.path = Path(path)
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.db = sqlite3.connect(self.path, timeout=60)
        self.db.execute("PRAGMA journal_mode=WAL")
        self.db.execute("CREATE TABLE IF NOT EXISTS runs (key TEXT PRIMARY KEY, result TEXT NOT NULL)")
        self.db.commit()

    def get(self, digest):
        row = self.db.execute("SELECT result FROM runs WHERE key = ?", (digest,)).fetchone()
        return None if row is None else json.loads(row[0])

    def put(self, digest, result):
        with self.db:
            self.db.execute("INSERT OR REPLACE INTO runs VALUES (?, ?)", (digest, json.dumps(result)))
