[[corner]]
name = "tt"
lib = [
  "build/lib/plain/tt/cinaudit.lib",
  build/lib/plain/tt/other.lib,
]
