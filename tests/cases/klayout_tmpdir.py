# Print the temporary folder that a KLayout batch run sees
import os
import tempfile

print(f"tmpdir = {os.environ['TMPDIR']}")
print(f"gettempdir = {tempfile.gettempdir()}")
