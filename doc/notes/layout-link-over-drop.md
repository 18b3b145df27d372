# Channel link on the same column as a cap's drop

Nets that appear in both routing channels are joined by a Metal4 line from the low track to the high track. The boost caps also come down on Metal4 from their plates to the high tracks. In the first layout the links were placed at a fixed pitch beyond the last device, where CKP, CD1 and CD2 also drop, and a link ending on the high t track overlapped the drop of CD1 to the high d1 track, so t and d1 became one net in LVS. Each link is now moved outward until it is at least 0.8 um from every drop of its side.
